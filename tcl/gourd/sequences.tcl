package provide gourd::sequences 1.0

namespace eval ::gourd::sequences {}

# CHECKERBOARD
# The critical cell (row 15) and the row next to it hold opposite data, each
# is written and read both ways, and every later read toggles Q. Cell (row,
# column) of the starting checkerboard holds (row + column) mod 2, so row 15
# of the critical column 15 holds 0 and row 14 holds 1, and the first writes
# flip both.
set ::gourd::sequences::checkerboard {
    {W 15 1} {W 14 0} {R 15} {R 14} {I}
    {W 15 0} {W 14 1} {R 14} {R 15} {I}
}

# DETECT
# Reads of the degraded critical cell (row 15) of both values, each followed
# by a healthy read of row 14, with a write and an idle cycle between.
set ::gourd::sequences::detect {
    {W 15 0} {W 14 1} {R 15} {R 14}
    {W 15 1} {R 15} {R 14} {I} {R 15} {R 14}
}

# READ BOTH VALUES
# The critical cell, which starts at 0, written and read both ways, for the
# mismatch and the loading benches. Both writes flip it.
set ::gourd::sequences::readboth {
    {W 15 1} {R 15} {W 15 0} {R 15}
}

# MONITOR POWER
# Four reads of a 0, so BL and its monitor swing in every one of them. The
# critical cell starts at 0, so a write of 1 comes first and both writes flip it.
set ::gourd::sequences::monpower {
    {W 15 1} {W 15 0} {R 15} {R 15} {R 15} {R 15}
}

# SLOW CLOCK
# A write and a read of 0 in the critical cell, run with a long high phase.
set ::gourd::sequences::slowclock {
    {W 15 0} {R 15}
}
