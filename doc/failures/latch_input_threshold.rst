Latch input pair below threshold at slow_cold
=============================================

The first latch had pfet_01v8 inputs (2/0.5) on the preamp outputs. At slow_cold the preamp output sits near 0.76 V, so the latch inputs saw a VSG of 0.86 V against a threshold near 1.1 V. The decision was then set by the latch's own imbalance, and the match bench (schematic, 30 samples) gave offsets from -20 to -7 mV, a mean near -13 mV.

Low-threshold inputs (pfet_01v8_lvt, 4/0.5) removed the mean offset but raised sigma at fast_hot to 5.7 mV. The latch offset is divided by less than the preamp's DC gain at the moment of decision, so the lvt pair's larger mismatch constant showed through. At 8/1 the match bench gave a sigma of 3.35, 3.63 and 3.57 mV at slow_cold, tt and fast_hot with no visible mean offset.
