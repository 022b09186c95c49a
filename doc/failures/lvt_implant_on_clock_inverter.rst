Low-threshold implant over the clock inverter
=============================================

The first drawing of the core placed the latch clock inverter's PMOS between the two latch input devices, in the same row. Magic's full rules then gave 7 markers of poly.1b (LVT PMOS gate length under 0.35 um) on that PMOS (`signoff run signoff/core.toml --only drc`). The KLayout deck gave none.

The core's layout script (now `layout/core.py`) chose the LVTN layer once for each row, from the row's first device, so the 1/0.15 clock PMOS was drawn as a pfet_01v8_lvt with a gate shorter than that device allows. The layer is now chosen for each island of diffusion from its own devices. Magic and KLayout then reported no errors, and LVS matched.
