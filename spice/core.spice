* asar8 comparator core
.subckt core inp inn latch comp bias vdd vss

* Preamp tail, four units as the bias diode's two, so 2x IBIAS
xtail1 src bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 src bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3 src bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail4 src bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Input pair, weak inversion, n-well on the common source
* 28/0.35 is W/L 80 and 9.8 um2, so sigma(dVT) 2.6 mV
xin1 pre1 inp src src sky130_fd_pr__pfet_01v8 w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
xin2 pre2 inn src src sky130_fd_pr__pfet_01v8 w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58

* Diode loads with a cross-coupled pair at 5/6 of their width, for a gain near 10
* Long L keeps load mismatch small once divided by the pair gm
xload1 pre1 pre1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xload2 pre2 pre2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcross1 pre1 pre2 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.362 as=0.362 pd=3.08 ps=3.08
xcross2 pre2 pre1 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.362 as=0.362 pd=3.08 ps=3.08

* Latch clock inverter
xclkp latchb latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkn latchb latch vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Latch tail and inputs, lvt PMOS because the preamp output sits near 0.76 V at slow_cold
* 8 um2 each, since the latch offset is divided by less than the DC gain
xltail ltail latchb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlin1 mid1 pre1 ltail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlin2 mid2 pre2 ltail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Cross-coupled inverters
xlp1 out1 out2 mid1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp2 out2 out1 mid2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln1 out1 out2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xln2 out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Reset to ground while latch is low
xrst1 out1 latchb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrst2 out2 latchb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrst3 mid1 latchb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrst4 mid2 latchb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Output inverter, out2 stays low when inp is above inn
xop comp out2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon comp out2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Dummy inverter on the idle output, to balance the load
xdp dummy out1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn dummy out1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends core
