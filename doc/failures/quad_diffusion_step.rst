Short diffusion at the load quad's width steps
==============================================

The preamp loads (two fingers of 0.75/2) and the cross pair (two fingers of 0.625/2) share one diffusion in each row of their quad. When the diffusion stepped at the middle of each shared source or drain, Magic's full rules gave 6 markers of poly.7 (N-diffusion overhang of an nFET under 0.25 um) at the wider fingers (`signoff run signoff/core.toml --only drc`). Above the narrower finger's width, the wider finger kept only half of the 0.40 um source or drain beyond its gate.

The step now lies 0.05 um past the middle, on the narrower finger's side, which leaves 0.25 um beside the wider gate and 0.15 um between the narrower gate and the step. Both decks then reported no errors.
