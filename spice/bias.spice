* asar8 bias mirror
.subckt bias ibias pd bias vdd vss

* Diode, two units of the preamp tail's four
xdiode1 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiode2 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58


* Power-down inverter
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.7 ps=1.7

* Pin switch, opened by pd so no path from vdd reaches the pin
* NMOS because a PMOS here stacks two thresholds under vdd
xpin bias pdb ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Mirror gate pulled to vdd in power-down
xoff bias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends bias
