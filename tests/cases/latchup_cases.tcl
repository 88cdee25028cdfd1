# Test layouts for the latch-up deck (rules/latchup.drc), drawn by Magic with the kit's
# technology, one GDS a case in the folder that LATCHUP_CASES names. The substrate tie of each
# case is a 1 x 1 um pSD square at the origin unless the case says otherwise; distances are
# from the tie's nearest edge or corner.

set out $env(LATCHUP_CASES)
file mkdir $out
drc off
units microns

source [file join [file dirname [file normalize [info script]]] .. .. layout common shapes.tcl]

proc case {name body} {
    global out
    load $name
    uplevel 1 $body
    gds write $out/$name.gds
}

# N+ strip whose far end is 19 um from the tie: within reach
case near {
    rect psd 0 0 1 1
    rect ndiff 11 0 20 0.5
}

# The same strip 2 um longer, far end at 21 um: one part, from 21 to 22 um
case far {
    rect psd 0 0 1 1
    rect ndiff 11 0 22 0.5
}

# One long strip that starts 1 um from the tie: its part from 21 to 60 um is out of reach,
# though the shape touches the zone
case long {
    rect psd 0 0 1 1
    rect ndiff 2 0 60 0.5
}

# A square off the tie's corner, 20.5 um away along the diagonal but 14.5 um in x and in y
case diagonal {
    rect psd 0 0 1 1
    rect ndiff 15.5 15.5 16.5 16.5
}

# The same square 2 um nearer along both axes: its far corner is 19.1 um away, within reach
case diagonal_near {
    rect psd 0 0 1 1
    rect ndiff 13.5 13.5 14.5 14.5
}

# P+ in an NWell is no substrate tie: the N+ square 5 um from it is out of reach of any tie
case well_pplus {
    rect nwell -2 -2 3 3
    rect pdiff 0 0 1 1
    rect ndiff 6 0 7 0.5
}

# N+ in an NWell (a well tap) 29 um from the tie is not N+ in PWell: nothing to judge
case well_tap {
    rect psd 0 0 1 1
    rect nwell 27 -2 35 3
    rect nsd 30 0 31 1
}

# Two N+ squares and no tie at all: both out of reach
case no_tie {
    rect ndiff 0 0 1 1
    rect ndiff 10 0 11 1
}

quit -noprompt
