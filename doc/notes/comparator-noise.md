# Comparator noise

The first comparator had 4 pF sampling capacitors and a W = 200 µm, L = 2 µm first pair at 88 µA. Its input-referred noise, estimated from `.noise` of the preamp plus kT/C, was 111 µV rms in a plain ngspice run of `benches/comp_noise.sp` at tt (schematic), which is about one trim step. The first pair made 93 % of it, and the kit's channel noise is about 1.7 times the textbook 2/3 figure.

Fix: 6 pF capacitors, 150 µA a side in a wider first pair, and a first-stage bandwidth set by the second stage's gate load. `benches/comp_noise.sp` now gives 84 µV at tt and 104 µV at ss_hot (schematic, estimate). The offset sigma also fell from 0.50 to 0.37 mV.
