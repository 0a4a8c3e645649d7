* cuasdac model block run: leg conductances
* Run by benches/model.sh in the run folder, after signoff's header and netlist.

* references straight at the core's pins, the feeds are the model's own
vvdd vdd 0 {vdd}
vvrp vrefp 0 {vrefp}
vvrn vrefn 0 {vrefn}

* outputs held, each source reads the current that its side's legs deliver
vop outp 0 0.6
von outn 0 0.6

* gates through 1 ohm, every tap at bit 0: side a at Vref-, side b at Vref+
vg0a g0a_s 0 {vdd}
vg0b g0b_s 0 0
vg1a g1a_s 0 {vdd}
vg1b g1b_s 0 0
vg2a g2a_s 0 {vdd}
vg2b g2b_s 0 0
vg3a g3a_s 0 {vdd}
vg3b g3b_s 0 0
vg4a g4a_s 0 {vdd}
vg4b g4b_s 0 0
vg5a g5a_s 0 {vdd}
vg5b g5b_s 0 0
vg6a g6a_s 0 {vdd}
vg6b g6b_s 0 0
vg7a g7a_s 0 {vdd}
vg7b g7b_s 0 0
vg8a g8a_s 0 {vdd}
vg8b g8b_s 0 0
vg9a g9a_s 0 {vdd}
vg9b g9b_s 0 0
vg10a g10a_s 0 {vdd}
vg10b g10b_s 0 0
vg11a g11a_s 0 {vdd}
vg11b g11b_s 0 0
rg0a g0a_s g0a 1
rg0b g0b_s g0b 1
rg1a g1a_s g1a 1
rg1b g1b_s g1b 1
rg2a g2a_s g2a 1
rg2b g2b_s g2b 1
rg3a g3a_s g3a 1
rg3b g3b_s g3b 1
rg4a g4a_s g4a 1
rg4b g4b_s g4b 1
rg5a g5a_s g5a 1
rg5b g5b_s g5b 1
rg6a g6a_s g6a 1
rg6b g6b_s g6b 1
rg7a g7a_s g7a 1
rg7b g7b_s g7b 1
rg8a g8a_s g8a 1
rg8b g8b_s g8b 1
rg9a g9a_s g9a 1
rg9b g9b_s g9b 1
rg10a g10a_s g10a 1
rg10b g10b_s g10b 1
rg11a g11a_s g11a 1
rg11b g11b_s g11b 1

* trim code 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 0

xcore g0a g0b g1a g1b g2a g2b g3a g3b g4a g4b g5a g5b g6a g6b g7a g7b g8a g8b g9a g9b g10a g10b
+ g11a g11b trim0 trim1 trim2 trim3 trim4 trim5 outp outn vrefp vrefn vdd 0 cuasdac_core

.csparam vdd={vdd}
.options gminsteps=0

.control
set num_threads=1
set ngbehavior=hsa
set numdgt=10

* Each tap is set to bit 1 alone, at two output levels, so that every leg's pfet path
* and nfet path can be told apart from the change in each side's current.
foreach level 0.3 0.9
  alter vop dc = $level
  alter von dc = $level
  op
  let current_p = i(vop)
  let current_n = i(von)
  echo "base level=$level code=0"
  print current_p
  print current_n
  foreach tap 0 1 2 3 4 5 6 7 8 9 10 11
    alter vg{$tap}a dc = 0
    alter vg{$tap}b dc = $&vdd
    op
    let current_p = i(vop)
    let current_n = i(von)
    echo "tap level=$level code=0 tap=$tap"
    print current_p
    print current_n
    alter vg{$tap}a dc = $&vdd
    alter vg{$tap}b dc = 0
  end

  * trim at code 63, with tap 5 at bit 0 and at bit 1
  foreach bit 0 1 2 3 4 5
    alter vt{$bit} dc = $&vdd
  end
  op
  let current_p = i(vop)
  let current_n = i(von)
  echo "base level=$level code=63"
  print current_p
  print current_n
  alter vg5a dc = 0
  alter vg5b dc = $&vdd
  op
  let current_p = i(vop)
  let current_n = i(von)
  echo "tap level=$level code=63 tap=5"
  print current_p
  print current_n
  alter vg5a dc = $&vdd
  alter vg5b dc = 0
  foreach bit 0 1 2 3 4 5
    alter vt{$bit} dc = 0
  end
end
rusage time
.endc
.end
