Via1 at the end of the nfet gate bar
====================================

The sampling switch joins the gate heads of each device with a met1 bar 0.29 um tall, and ngate lands on the nfet's bar with a via1 on its first head. With the bar ending 0.145 um past that head, the via kept 0.07 um of met1 on every side. KLayout reported 1 marker of via.5a (met1 enclosure of via1 on two adjacent edges under 0.085 um) and Magic's full rules 4 markers of via.5a - via.4a at that via (`signoff run signoff/sample_switch.toml --only drc`).

Each gate bar now runs 0.17 um past its end heads, which leaves 0.095 um of met1 beyond a via there. Both decks then reported no errors.
