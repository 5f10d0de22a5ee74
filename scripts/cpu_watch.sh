#!/bin/sh
# ------------------------------------------------------------------------------
# cpu_watch.sh   CPU time of every ngspice run of a sign-off, read from ps
# ------------------------------------------------------------------------------
# signoff's logs do not hold the CPU time of a run, so this polls ps every 5 s
# beside a sign-off and keeps the last CPU time that it saw for each process;
# a figure is low by at most the 5 s between polls, and a run that ends within
# 5 s may not be seen at all.
#
#   scripts/cpu_watch.sh watch FILE   poll until killed, appending to FILE
#   scripts/cpu_watch.sh sum FILE     CPU time and runs per bench, heaviest first
set -eu

case "${1:-}" in
watch)
    while :; do
        ps -C ngspice -o pid=,times=,args= >> "$2" || true
        sleep 5
    done ;;
sum)
    # Each run has its own deck, .../CONFIG/spec/BENCH/CORNER/DECK.sp, or
    # .../CONFIG/faults/FAULT/run/spec/BENCH/CORNER/DECK.sp for a planted
    # fault, which names its configuration, fault and bench.
    # A run that has ended but not been reaped shows as [ngspice] with no
    # deck; its CPU time was read while it ran.
    awk '$3 == "[ngspice]" { next }
         { deck = ""
           for (i = 3; i <= NF; i++) if ($i ~ /\/spec\/.*\.sp$/) deck = $i
           if (deck == "") { print "cpu_watch: no deck in: " $0 > "/dev/stderr"; bad = 1; next }
           cpu[deck] = $2 }
         END {
           if (NR == 0) { print "cpu_watch: no ngspice run was seen" > "/dev/stderr"; exit 1 }
           for (d in cpu) {
             n = split(d, part, "/")
             bench = part[n - 4] "/" part[n - 2]
             if (part[n - 6] == "faults") bench = part[n - 7] "/" part[n - 5] "/" part[n - 2]
             total[bench] += cpu[d]; runs[bench]++
             if (cpu[d] > most[bench]) most[bench] = cpu[d]
           }
           for (b in total)
             printf "%-30s %3d runs  %7.1f CPU-min  longest %5.1f CPU-min\n",
                    b, runs[b], total[b] / 60, most[b] / 60 | "sort -k4 -n -r"
           exit bad
         }' "$2" ;;
*)
    echo "usage: $0 watch FILE | sum FILE" >&2; exit 2 ;;
esac
