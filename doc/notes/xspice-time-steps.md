# Transient cost of the co-simulated controller

In plain ngspice runs of `benches/whole.sp` and `benches/transmit.sp` at tt (schematic), the whole macro ran at about 3.5 s a nanosecond of circuit time, twice the datapath alone. Over the first 30 ns, with the controller held in reset and no digital event at all, the deck took 2356 time points with the controller in `d_cosim` and 1109 without it. The same 2340 points were taken with the controller replaced by one `d_buffer` between two pulldowns, with the bridges removed, with `irreversible=0`, and with the bridge and model delays at 1 ns. Any event-driven XSPICE instance in the circuit therefore halves ngspice 45's time step here.

This is a property of the simulator and not of the design, so the controller stays in `d_cosim`. The benches that carry it (`whole` and `calibrate`) cost about 45 CPU minutes each at tt and set the length of CI.
