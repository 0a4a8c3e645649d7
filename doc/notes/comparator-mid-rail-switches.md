# Comparator top-plate switches at ss_cold

With the top plates of the sampling capacitors biased near 1.0 V, the pfet reset switches had too little overdrive at ss_cold (about 150 kohm·µm) and the nfets were off. The previous decision's step was not cleared, and the threshold moved by 153 µV after a 20 mV step in a one-off deck at ss_cold (schematic), more than a trim step.

Fix: the top-plate bias was raised to 0.75 vdd, the reset switches are pfets only, and a W = 40 µm pfet equalizer shorts the two top plates while `sample` is high. The input switches are W = 20 µm nfets. The threshold shift after a 20 mV step is now 3.7 µV at ss_cold (one-off deck run at that corner, schematic).
