# The calibration bench failed in a folder with capitals

The cal bench failed in every run folder whose path held a capital letter. All four samples at
typ stopped with cal_rise out of interval (design review, finding S7).

Cause: ngspice lowercases the netlist, and with it the quoted path in d_cosim's sim_args. The bench
gave the Icarus program by its absolute path, so Icarus was asked for a file that does not exist,
printed "Unable to open input file", and the logic never ran. The .include lines keep their case,
so the rest of the deck was read as written.

Fix: the program is compiled into the run folder as calibration.vvp, and sim_args names that file
alone, relative to the folder in which ngspice runs. The bench stops before ngspice if the name
ever holds a capital.

The bench now runs from such a folder (`signoff sim signoff/hebrailamp.toml cal --corner typ
--samples 4 -j 1 --out "$(mktemp -d /work/cal/build/RunCAL.XXXX)"`, folder build/RunCAL.qDCW):
all four samples calibrated, with offset_mv of 0.341 mV, 0.092 mV, 0.200 mV and 0.102 mV. The
run of commit dcaf0a5 in an all-lowercase folder (build/run_base_typ) gave the same four figures
to four digits.
