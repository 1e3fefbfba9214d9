* SOLVER OPTION OF THE DECKS THAT CARRY THE LOGIC ON TRANSISTORS
* The controller's 2,069 transistors are nine tenths of these netlists', and most of them sit still
* between clock edges. Bypass keeps a device's last evaluation while its terminal voltages move less
* than the Newton tolerance (reltol 1e-4 of the node voltage). The convert_fast deck cut to 42 cycles at
* tt, front end extracted, ran 1.24 times faster with it, and its TOP stayed within 14 uV (0.01 LSB) of the
* run without.
.option bypass=1
