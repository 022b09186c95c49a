Split diode fingers moved the mirror ratio
==========================================

The bias diode was first planned as two fingers of 4/0.5 for each of its two units, interleaved in the order ABBA between dummies. The core_headroom bench on that schematic (`signoff sim` with `--schematic`, on a copy of `signoff/bias.toml` that named it, the core also from its schematic) gave 6.34 uA of tail current at tt, 5.36 uA at slow_cold and 7.01 uA at fast_hot. The slow_cold figure is below the 6.4 uA that the tail_current row allows.

The preamp tail units in the core are single fingers of 8/0.5. The kit's pfet_01v8 takes its parameters from width bins, and a 4 um finger falls in the 3 to 5 um bin while an 8 um finger falls in the bin above 7 um, with a width term in the threshold shift as well. The mirror then compared two different devices, and the tail carried about 1.6 times IBIAS instead of twice.

Each diode unit is now one 8/0.5 finger, exactly as a tail unit. The two units share their drain and sit between two shorted dummies of the same size, so both see the same neighbours. The bench then gave 7.64, 6.71 and 8.43 uA at tt, slow_cold and fast_hot, on the schematic and on the extracted layout alike.
