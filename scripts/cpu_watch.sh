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
    # Command benches start their decks by a relative name, so each line
    # carries the run's working folder after its CPU time.
    while :; do
        ps -C ngspice -o pid=,times=,args= | while read -r pid times args; do
            folder=$(readlink "/proc/$pid/cwd" 2>/dev/null || echo "?")
            echo "$pid $times $folder $args"
        done >> "$2" || true
        sleep 5
    done ;;
sum)
    # Each run has its own deck, .../CONFIG/spec/BENCH/CORNER/DECK.sp, or
    # .../CONFIG/faults/FAULT/run/spec/BENCH/CORNER/DECK.sp for a planted
    # fault; a command bench's own decks sit one folder further down, in
    # .../CORNER/DECK/DECK.sp, and count as BENCH:DECK.
    # A run that has ended but not been reaped shows as [ngspice] with no
    # deck; its CPU time was read while it ran.
    awk '$4 == "[ngspice]" { next }
         { deck = ""
           for (i = 4; i <= NF; i++) if ($i ~ /\.sp$/) deck = $i
           if (deck !~ /^\//) deck = $3 "/" deck
           if (deck !~ /\/spec\//) { print "cpu_watch: no deck in: " $0 > "/dev/stderr"; bad = 1; next }
           cpu[$1 " " deck] = $2 }
         END {
           if (NR == 0) { print "cpu_watch: no ngspice run was seen" > "/dev/stderr"; exit 1 }
           for (key in cpu) {
             split(key, run, " ")
             n = split(run[2], part, "/")
             for (i = n; i > 0; i--) if (part[i] == "spec") break
             bench = part[i - 1] "/" part[i + 1]
             if (part[i - 3] == "faults") bench = part[i - 4] "/" part[i - 2] "/" part[i + 1]
             if (n > i + 3) bench = bench ":" part[i + 3]
             total[bench] += cpu[key]; runs[bench]++
             if (cpu[key] > most[bench]) most[bench] = cpu[key]
           }
           for (b in total)
             printf "%-40s %3d runs  %7.1f CPU-min  longest %5.1f CPU-min\n",
                    b, runs[b], total[b] / 60, most[b] / 60 | "sort -k4 -n -r"
           exit bad
         }' "$2" ;;
*)
    echo "usage: $0 watch FILE | sum FILE" >&2; exit 2 ;;
esac
