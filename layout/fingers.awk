# ------------------------------------------------------------------------------
# fingers.awk   merged-finger extraction of a drawn cell, for simulation
# ------------------------------------------------------------------------------
# awk -v cell=NAME -f fingers.awk NAME_fingers.ext.spice NAME_merged.ext.spice \
#     NAME_merged.ext.spice NAME_fingers.ext.spice
#
# Magic gives a merged device its first finger's junction areas and
# perimeters times M. That gave TAIL of ota1 29% too much junction area,
# FOLDP 20% and FOLDN 2%, and SUMP of int1_sc 20% too little, SUMN none.
# Each merged device therefore gets its group's sums over M, node by node
# from the finger-by-finger netlist. pre_layout=0 makes the models take these
# areas instead of their own estimate, as signoff does for Magic's netlist.
# Passes: fingers (sums), merged (M of each group), merged (written),
# fingers (written). The run fails unless fingers and wiring agree.

function number(text,   unit, scale) {
    unit = substr(text, length(text))
    scale = index("fpnum", unit)
    if (!scale)
        return text + 0
    return substr(text, 1, length(text) - 1) * 1e-15 * 1000 ^ (scale - 1)
}

function read_sizes(   n, pair) {
    split("", size)
    size["m"] = 1
    for (n = 7; n <= NF; n++) {
        split($n, pair, "=")
        size[tolower(pair[1])] = pair[2]
    }
}

function group(   first, second) {
    first = $2
    second = $4
    if (first > second) {
        first = $4
        second = $2
    }
    return $6 SUBSEP $3 SUBSEP $5 SUBSEP first SUBSEP second SUBSEP size["w"] SUBSEP size["l"]
}

FNR == 1 {
    pass++
    out = pass == 3 ? cell "_merged.spice.new" : cell "_fingers.spice"
}

# devices
/^X/ && $6 ~ /^sg13_/ {
    read_sizes()
    key = group()
    count = number(size["m"])
    if (pass == 1) {
        fingers += count
        area[key, $2] += count * number(size["ad"])
        area[key, $4] += count * number(size["as"])
        perimeter[key, $2] += count * number(size["pd"])
        perimeter[key, $4] += count * number(size["ps"])
        next
    }
    if (pass == 2) {
        total[key] += count
        next
    }
    if (pass == 3) {
        merged_fingers += count
        merged++
        share = total[key] * ($2 == $4 ? 2 : 1)
        for (n = 7; n <= NF; n++) {
            split($n, pair, "=")
            name = tolower(pair[1])
            if (name == "ad")
                $n = "ad=" sprintf("%.6g", area[key, $2] / share)
            else if (name == "as")
                $n = "as=" sprintf("%.6g", area[key, $4] / share)
            else if (name == "pd")
                $n = "pd=" sprintf("%.6g", perimeter[key, $2] / share)
            else if (name == "ps")
                $n = "ps=" sprintf("%.6g", perimeter[key, $4] / share)
        }
    }
    $0 = $0 " pre_layout=0"
}

# Wiring. Magic lists it, and the two nodes of each capacitor, in an order
# that changes from run to run, and that order can decide whether ngspice's
# operating point converges. Each written netlist holds each capacitor with
# its nodes in name order, all sorted by node pair and numbered in that
# order, so that one layout always gives one netlist.
/^C/ {
    if (pass == 1)
        wiring += number($4)
    if (pass == 3)
        merged_wiring += number($4)
    if (number($4) == 0 || pass < 3)
        next
    line = $2 < $3 ? $2 " " $3 : $3 " " $2
    for (n = 4; n <= NF; n++)
        line = line " " $n
    for (n = ++wires; n > 1 && wire[n - 1] > line; n--)
        wire[n] = wire[n - 1]
    wire[n] = line
    next
}

/^\.ends/ && pass >= 3 {
    for (n = 1; n <= wires; n++)
        print "C" (n - 1), wire[n] > out
    wires = 0
}

/^\.subckt/ {
    $2 = cell
}

pass >= 3 {
    print > out
}

END {
    printf "%s: %d MOS fingers as %d devices, %.1f fF of wiring\n", cell, fingers, merged, wiring * 1e15
    if (merged_fingers != fingers || (merged_wiring - wiring) ^ 2 > (1e-3 * wiring) ^ 2) {
        printf "%s: the merged netlist holds %d fingers and %.1f fF\n", cell, merged_fingers, merged_wiring * 1e15
        exit 1
    }
}
