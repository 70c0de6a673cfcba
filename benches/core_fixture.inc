* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddo vddo 0 {vdd}
Vsso vsso 0 0
Vmid mid 0 {vdd/2}

* BIAS LINES
* Diodes of the size of the core's own 10 uA sources.
Ibp bp 0 10u
XDBP bp bp vdd vdd sg13_hv_pmos w=10u l=2u ng=1
Ibn vdd bn 10u
XDBN bn bn vss vss sg13_hv_nmos w=10u l=2u ng=1
* The limit reference of the bias block, without which the current limit would clamp at rest.
Iblim vdd blim 2.5u

* RIGHT BRANCH
* The folded cascode's 100 uA, with 300 kOhm standing in for its output resistance. Idrive
* steers current between the top and bottom source, which moves gp and gn together.
Idrive 0 drive dc 0
Vdrive drive 0 0
Bgp vdd gp I=100u + i(Vdrive)/2
Rgp vdd gp 300k
Bgn gn vss I=100u - i(Vdrive)/2
Rgn gn vss 300k

* LEFT BRANCH
* fln is the gate of the bottom mirror. Its diode carries the branch and the 46 uA that the
* input pair adds to the mirror at rest.
Iflp vdd flp 100u
Rflp vdd flp 300k
Ifold vdd fln 46u
XNB1 fln fln vss vss sg13_hv_nmos w=100u l=2u ng=10

* CORE
xdut vdd vss vddo vsso vdd vss blim bp bn flp fln gp gn out hebrailamp_classab

* OUTPUT
* Held at mid-supply, so that every point of the sweep is a steady output current.
Vhold out mid 0
Rload out mid 2k
Cload out 0 20p
