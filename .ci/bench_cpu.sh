#!/usr/bin/env bash
# Samples the CPU time of every ngspice process and sorts it by the bench folder that it runs in.
# start: bench_cpu.sh sample OUT (runs until killed); report: bench_cpu.sh report OUT
set -u
mode=${1:-}
out=${2:-}
if [ -z "$mode" ] || [ -z "$out" ]; then
    echo "usage: bench_cpu.sh sample|report FILE" >&2
    exit 2
fi
ticks=$(getconf CLK_TCK)

case $mode in
sample)
    # One line a process a sample: pid, seconds of CPU, now, folder
    : > "$out"
    while true; do
        now=$(date +%s)
        for stat in /proc/[0-9]*/stat; do
            pid=${stat#/proc/}
            pid=${pid%/stat}
            # A process may end between the glob and the read
            { read -r line < "$stat"; } 2>/dev/null || continue
            case $line in *"(ngspice)"*) ;; *) continue ;; esac
            rest=${line##*) }
            set -- $rest
            cpu=$(( (${12} + ${13}) ))
            dir=$(readlink "/proc/$pid/cwd" 2>/dev/null) || continue
            echo "$pid $cpu $now $dir" >> "$out"
        done
        sleep 2
    done
    ;;
report)
    [ -s "$out" ] || { echo "bench_cpu: no samples in $out" >&2; exit 1; }
    # Last sample of each process, summed by bench and corner; wall from first to last sample
    awk -v ticks="$ticks" '
        {
            pid = $1; cpu[pid] = $2 / ticks; dir = $4
            bench = "other"
            if (match(dir, /\/spec\/[^\/]+\/[^\/]+/)) {
                split(substr(dir, RSTART + 6, RLENGTH - 6), part, "/")
                bench = part[1] " " part[2]
            }
            # Benches of the other configurations carry their names
            config = ""
            if (match(dir, /\/signoff\/[^\/]+\/spec\//)) config = substr(dir, RSTART + 9, RLENGTH - 15)
            if (config != "" && config != "tsense") bench = config ": " bench
            if (dir ~ /\/faults?\//) bench = "fault: " bench
            of[pid] = bench
            if (!(bench in first) || $3 < first[bench]) first[bench] = $3
            if ($3 > last[bench]) last[bench] = $3
        }
        END {
            for (pid in cpu) total[of[pid]] += cpu[pid]
            for (bench in total) {
                printf "%-24s %12.1f %12.1f\n", bench, total[bench] / 60, (last[bench] - first[bench]) / 60
                sum += total[bench]
            }
            printf "~all ngspice %12.1f\n", sum / 60
        }' "$out" | sort | { printf "%-24s %12s %12s\n" "bench corner" core-min wall-min; sed 's/^~//'; }
    ;;
*)
    echo "bench_cpu: unknown mode $mode" >&2
    exit 2
    ;;
esac
