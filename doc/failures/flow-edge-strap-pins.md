# Route violations between edge pins and the supply strap

The first flow of the trim controller left 4 met3 spacing violations that detailed
routing could not remove, and each of its stubborn-tile passes cost about 3 CPU
minutes. They lay between two pins on the right edge (centre[5] and centre[6]) and vdd.
With the stock core margin of 1 um, the supply grid placed a met4 strap on the core's
right edge, and the met3 landing of its via stack reached within the spacing rule of the
met3 pins on the die edge.

The flow now keeps the core 4 um from the die on every side (CORE_MARGIN = 4), so
the edge straps and their via stacks are clear of the pins.
