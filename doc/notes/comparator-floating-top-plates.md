# Floating top plates in the noise run

In `.noise` with `sample` low, the top plates of the sampling capacitors have no DC path, and junction leakage set them to 1.64 V in the operating point even with a 1 Tohm tie. The preamp was then biased far from its real operating point.

Fix: the noise deck ties `xcomp.top_p`, `xcomp.top_n` and `xcomp.common` together through 1 Gohm, which sets the operating point without adding noise in the band of interest. If those nodes are renamed, the deck must follow.
