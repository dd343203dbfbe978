# Measurement and table failures

## Device vectors not found in the gm/ID deck

The first gm/ID run stopped with "no such vector" for every device. The instance names were built by putting N in front of a name that already started with the device letter, so the deck held Nnn_l20_f1 while the saved vectors asked for @nn_l20_f1. The device name is now the instance name itself, and the vector names are made from it.

## DC sweep stops short of VDD

At ss_hot (0.665 V) and ff_cold (0.735 V) the supply is not a whole number of 25 mV steps, and ngspice ends the sweep at the last whole step below VDD. The tables then missed the top of the gate range, which is where switches are sized. A second one-point sweep at VDD is now appended, and the table script fails if a sweep does not end at VDD.

## Gate capacitance read as intrinsic only

The first tables labelled cgg as intrinsic plus overlap and listed the fringe separately as if it were extra. At VGS = 0 the reported cgg equals cgsext + cgdext to four digits, and in the operating point cgg is cggi + cgsext + cgdext, so cgg is already the total. The table comment now says so, and cg_fringe is kept as a separate column for reference only.
