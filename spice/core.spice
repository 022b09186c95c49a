* asar8 comparator core
.subckt core inp inn latch comp bias vdd vss

* Fingers follow layout/core.py, with the junctions of the drawn diffusions
* A diffusion between two fingers is split between them

* Preamp tail, four units as the bias diode's two, so 2x IBIAS
xtail1 src bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.6 as=3.2 pd=8.4 ps=16.8
xtail2 src bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.6 as=1.6 pd=8.4 ps=8.4
xtail3 src bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.6 as=1.6 pd=8.4 ps=8.4
xtail4 src bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.6 as=3.2 pd=8.4 ps=16.8

* Input pair, weak inversion, n-well on the common source
* 28/0.35 is W/L 80 and 9.8 um2, so sigma(dVT) 2.6 mV
* Four fingers each in the order AABBBBAA, one shorted finger at each end
xin1 pre1 inp src src sky130_fd_pr__pfet_01v8 w=7 l=0.35 ad=1.4 as=1.4 pd=7.4 ps=7.4
xin1_2 pre1 inp src src sky130_fd_pr__pfet_01v8 w=7 l=0.35 ad=1.4 as=1.4 pd=7.4 ps=7.4
xin1_3 pre1 inp src src sky130_fd_pr__pfet_01v8 w=7 l=0.35 ad=1.4 as=1.4 pd=7.4 ps=7.4
xin1_4 pre1 inp src src sky130_fd_pr__pfet_01v8 w=7 l=0.35 ad=1.4 as=1.4 pd=7.4 ps=7.4
xin2 pre2 inn src src sky130_fd_pr__pfet_01v8 w=7 l=0.35 ad=1.4 as=1.4 pd=7.4 ps=7.4
xin2_2 pre2 inn src src sky130_fd_pr__pfet_01v8 w=7 l=0.35 ad=1.4 as=1.4 pd=7.4 ps=7.4
xin2_3 pre2 inn src src sky130_fd_pr__pfet_01v8 w=7 l=0.35 ad=1.4 as=1.4 pd=7.4 ps=7.4
xin2_4 pre2 inn src src sky130_fd_pr__pfet_01v8 w=7 l=0.35 ad=1.4 as=1.4 pd=7.4 ps=7.4
xedge1 src src src src sky130_fd_pr__pfet_01v8 w=7 l=0.35 ad=1.4 as=2.8 pd=7.4 ps=14.8
xedge2 src src src src sky130_fd_pr__pfet_01v8 w=7 l=0.35 ad=1.4 as=2.8 pd=7.4 ps=14.8

* Diode loads with a cross-coupled pair at 5/6 of their width, for a gain near 10
* Long L keeps load mismatch small once divided by the pair gm
* Two fingers each, drawn as a quad with each device on a diagonal
xload1 pre1 pre1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=2 ad=0.3 as=0.15 pd=2.3 ps=1.15
xload1_2 pre1 pre1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=2 ad=0.3 as=0.15 pd=2.3 ps=1.15
xload2 pre2 pre2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=2 ad=0.15 as=0.15 pd=1.15 ps=1.15
xload2_2 pre2 pre2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=2 ad=0.15 as=0.15 pd=1.15 ps=1.15
xcross1 pre1 pre2 vss vss sky130_fd_pr__nfet_01v8 w=0.625 l=2 ad=0.25 as=0.125 pd=2.05 ps=1.025
xcross1_2 pre1 pre2 vss vss sky130_fd_pr__nfet_01v8 w=0.625 l=2 ad=0.25 as=0.125 pd=2.05 ps=1.025
xcross2 pre2 pre1 vss vss sky130_fd_pr__nfet_01v8 w=0.625 l=2 ad=0.125 as=0.125 pd=1.025 ps=1.025
xcross2_2 pre2 pre1 vss vss sky130_fd_pr__nfet_01v8 w=0.625 l=2 ad=0.125 as=0.125 pd=1.025 ps=1.025

* Latch clock inverter
xclkp latchb latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xclkn latchb latch vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.2 as=0.2 pd=1.8 ps=1.8

* Latch tail and inputs, lvt PMOS because the preamp output sits near 0.76 V at slow_cold
* 8 um2 each, since the latch offset is divided by less than the DC gain
xltail ltail latchb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.2 as=0.4 pd=1.4 ps=2.8
xltail_2 ltail latchb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.2 as=0.4 pd=1.4 ps=2.8
xlin1 mid1 pre1 ltail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=0.8 pd=8.8 ps=4.4
xlin1_2 mid1 pre1 ltail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=0.8 pd=8.8 ps=4.4
xlin2 mid2 pre2 ltail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=0.8 pd=8.8 ps=4.4
xlin2_2 mid2 pre2 ltail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.6 as=0.8 pd=8.8 ps=4.4

* Cross-coupled inverters
xlp1 out1 out2 mid1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xlp2 out2 out1 mid2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xln1 out1 out2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1 as=0.1 pd=0.9 ps=0.9
xln2 out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1 as=0.1 pd=0.9 ps=0.9

* Reset to ground while latch is low
xrst1 out1 latchb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1 as=0.1 pd=0.9 ps=0.9
xrst2 out2 latchb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1 as=0.1 pd=0.9 ps=0.9
xrst3 mid1 latchb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.2 as=0.1 pd=1.8 ps=0.9
xrst4 mid2 latchb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.2 as=0.1 pd=1.8 ps=0.9

* Output inverter, out2 stays low when inp is above inn
xop comp out2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xon comp out2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.2 as=0.1 pd=1.8 ps=0.9

* Dummy inverter on the idle output, to balance the load
xdp dummy out1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xdn dummy out1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.2 as=0.1 pd=1.8 ps=0.9
.ends core
