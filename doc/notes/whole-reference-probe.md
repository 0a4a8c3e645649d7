# Reference probe of the whole bench

The `whole` bench read the core's reference dip from the nodes `rp` and `rn` of the datapath, which lay behind the typed rail resistors of `cells/cuasdac.spice`. When those resistors were dropped, because the core's netlist now carries the drawn rails, the nodes went with them. CI run F (commit a28d5d7) then voided every `whole` run with "no such vector xdut.xdatapath.rp", and ten rows gave no value.

Fix: `whole` reads Vref+ less Vref- at the core's pins, after the bench's 1 ohm feeds. The dip there is 7.3 and 6.8 mV at tt in run G, against 7.7 and 6.6 mV behind the typed rails in run D. A grep of the benches for the removed node names found no other use.
