Design review
=============

The plan was reviewed before design by reviewers who had only the specification, the locked limits and the plan. They worked concrete cases by hand (network solves, a behavioural modulator, the kit's matching data) and ran no circuit simulation. A second review of the plan added DR11, a review of the first landing (its netlists, benches, controller, measurement code and the waveforms of a CI run) added DR12 to DR20, and a review of the drawn core, the model and the flow added DR21 to DR35. Each finding below names the test or run that covers it in this project, or says what it waits for. Runs C to H are CI runs on 2026-12-20 and 21, listed with their commits in the README.

The interleaved searches of DR19 change the calibration sequence of the plan. That change has not had a review of its own by reviewers outside the design yet.

.. list-table::
   :header-rows: 1
   :widths: 6 9 34 26 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - high
     - Transistor records of 1.44 µs and 1.8 µs cost about 18 CPU minutes each at ss_cold, so CI with four corners, six mismatch samples and faults would take 85 to 120 minutes.
     - Records shortened, and the datapath-only ``transmit`` bench folded into ``whole`` (DR16). Each bench sets ``minutes``. Circuit faults aim at ``levels`` and a model row.
     - The datasheet's cost table: analysis time of every bench at every corner and sample in runs H and G, with the totals.
   * - DR2
     - high
     - At ff_cold Ru is 17 % low, so the 1 ohm references give 0.24 % FS of static-level deviation alone. Gaps in reachable D, 0.1 ohm rails and a trim at an end code push it past 0.3 %.
     - Coefficients that reach every D from 0 to K. The rails' resistance is in the simulated netlist of the drawn core (DR21, DR22). ``levels`` holds the trim at code 32.
     - ``levels`` and ``core_levels`` at all four corners in run G, on the extracted core with its wiring resistance.
   * - DR3
     - high
     - A trim ladder joined to tap 5's driver node moves the weight by only ±0.1 %, so the search runs to a rail.
     - The ladder joins ``outp`` and ``outn`` through series units, 16 kohm in all, beside tap 5's own units.
     - ``trim`` (codes 0, 31, 32, 63) and ``make trim-sweep`` (all 64 codes at four corners, extracted core), recorded in the datasheet.
   * - DR4
     - medium
     - The reference drop through 1 ohm follows the whole filter sum and gives -64 to -69 dBc of IM3, which other odd-order terms add to.
     - Every other IM3 term held under -72 dBc. The model solves the reference network for every symbol.
     - ``model.im3_dbc`` at every corner and over six samples at tt in run D. ``make model-cases`` at tt: -62.9 dBc with the 1 ohm feeds and -70.2 dBc with them left out, against -74.1 dBc for the stream through ideal taps. The model's static levels read 0.190 and 0.248 %FS at tt and ff_cold (``model_levels``), beside 0.182 and 0.237 %FS from ``levels`` on transistors in run C.
   * - DR5
     - medium
     - 1.41 µm units give 1.0 to 1.4 % centre-pair mismatch at 3 sigma, and with a 2 mV comparator offset one search ends at a rail.
     - Units 2.85 µm wide. Comparator offset under 1 % of h5 at 3 sigma.
     - ``calibrate`` prints the pre-trim mismatch, both search codes and ``cal_fail``. ``make mismatch`` draws 200 samples of the pair on the extracted core, and ``make comparator`` draws 30 offset samples at tt, ss_cold and ff_cold (datasheet). ``tb/cuasdac_cal_tb.sv`` runs the four sign combinations of mismatch (±8 codes) and offset (±16 codes).
   * - DR6
     - medium
     - kT/C of 200 fF capacitors is three trim steps of noise, which no noiseless transient shows.
     - Sampling capacitors of at least 2 pF a side (6 pF used), disconnected after ``cal_done``.
     - ``comp_noise`` at four corners (``make comparator``): ``.noise`` of the preamp plus kT/C, quoted in the datasheet as an estimate.
   * - DR7
     - medium
     - An agreement window that starts with unknown bits in the delay line moves the carrier by up to 0.72 dB.
     - At least 16 flush symbols, and the model is fed the same preceding bits.
     - ``agreement`` at every corner in run D. ``make model-cases`` at tt with the flush bits inverted (``tests/cases/tone_m4dbfs_history``): the transistors' carrier falls from 230.4 to 181.4 mV, and the model's error moves from -0.020 to -0.011 dB, by 0.009 dB.
   * - DR8
     - low
     - The plan quoted the rejection at 120 MHz alone for the whole 120 to 140 MHz band.
     - The 30 dB stopband stretch row is not expected to be met.
     - ``tools/coefficients.py`` prints the integrated rejection of the chosen set (5.2 dB). ``model.stopband_db``, printed at every corner and sample in run D, is about 7 dB and stays in ``signoff/pending``.
   * - DR9
     - low
     - Driver gates of 10 to 15 pF put power at 30 to 38 mW, not under 30 mW.
     - Budget corrected.
     - ``whole.power_mw`` at tt in mixing mode in run C, with the share of each supply (DR17).
   * - DR10
     - medium
     - A modulator with its noise-transfer zeros inside the unit circle gives -61 dBc of IM3 before any circuit acts.
     - Zeros on the unit circle at fs/4, out-of-band gain near 1.5.
     - ``tests/test_bpsdm.py``: two -10 dBFS tones through the ideal 12-tap filter, IM3 at most -72 dBc (measured -74.2 dBc). The ``model`` bench prints ``im3_ideal_dbc``, the model's own two-tone stream through ideal taps, beside ``im3_dbc`` in every run (-74.1 dBc).
   * - DR11
     - high
     - The carrier, the mixing tone and the model agreement are required on extracted transistors, but the benches ran the schematic core.
     - The core is drawn (``layout/cuasdac_core.tcl``). ``signoff/cuasdac.toml`` gives it its layout, so ``whole``, ``calibrate`` and ``levels`` simulate its extraction, made in the same CI run, and fail when it is missing.
     - ``carrier`` and ``mixing_tone`` on the extracted core in run C; ``core_carrier`` in ``signoff/cuasdac_core.toml``. ``agreement`` runs the schematic datapath on the extracted core and fails without it (run D).
   * - DR12
     - high
     - The pattern bit, launched on ``clk_cal``, can reach flops 5 and 6 inside their setup window at ss_cold, so the two taps read 1 together for a symbol and both searches rail.
     - The pattern bit is registered once on ``clkp`` in a ``dfxbp`` of the delay block, Q to flop 5 and Q_N to flop 6.
     - ``whole.pair_equal_edges`` counts the clock edges with taps 5 and 6 equal while the pattern is loaded, at every corner, held at zero by the project row ``pattern_pair_complementary`` (0 of 223 edges in run C). The flow's constraints time ``pat`` and ``sce`` into the ``clkp`` domain with a 2.5 ns budget after ``clk_cal`` (``flow/cuasdac_cal.sdc``), and the routed controller meets every budget, with a worst setup slack of 0.174 ns at the slow corner in run D.
   * - DR13
     - high
     - A dead calibration passes: the six seeds' pre-trim mismatch is under the 0.3 % limit, and a stuck comparator gives codes 63 and 0 whose mean is 32.
     - ``cal_fail`` output; the project row ``pair_mismatch_tight`` holds the post-trim mismatch to 0.1 % over the same six seeds.
     - ``calibrate`` over six seeds in run C: 0.10 to 0.18 % before trim in every seed, at most 0.063 % after; ``calibration_converged`` holds ``whole.cal_fail`` at zero at every corner; the controller testbench checks ``cal_fail`` with railed searches in both directions.
   * - DR14
     - medium
     - With no decoupling, the core's reference dips by 40 to 54 mV after each falling edge.
     - Stacked pairs of 30 µm MIM capacitors over the array, 0.37 nF between the core's rails in the first drawn core and 0.35 nF (96 pairs) since the rails took the row over the drivers.
     - ``whole`` prints ``reference_dip_normal_mv`` and ``reference_dip_mixing_mv``. At tt on the schematic core, 54.7 and 61.3 mV without the capacitors and 4.95 and 4.15 mV with them (one-off ``signoff sim`` runs); 7.7 and 6.6 mV on the extracted core in run C, 7.3 and 6.8 mV at the core's pins in run G. The model takes the charge per edge from the tap 6 run at each corner (63 fC a unit toggle at tt); with it set to zero the model's IM3 at tt moves by 0.006 dB (``make model-cases``), so its share of IM3 is negligible.
   * - DR15
     - high
     - The measurement tests missed 22 of 66 deliberate edits: the ratio command untested in either order, no window moved by a step, non-finite arguments printing a figure.
     - Tests for each case, and the code fixed where a case failed (non-finite arguments and data, ``--minus 0``).
     - ``tests/test_measure.py`` (159 cases).
   * - DR16
     - high
     - A CI run cost about 550 CPU minutes (87 minutes on 8 cores).
     - ``xtrtol=7`` in every run, KLU, ``gminsteps=0`` in ``levels``, a 200 ps step limit in ``whole``. Device bypass is used in the core bench only, because it blinds the comparator (``doc/notes/bypass-blinds-the-comparator.md``). Each transistor's fingers are merged in the simulated core netlist (``tools/merge_fingers.py``).
     - The datasheet's cost table from run E: 237 CPU minutes and 34.6 minutes on 8 cores (288 and 44.6 in run D). The CPU minutes are listed in ``signoff/pending``, with the trials in ``doc/notes/ci-cost.md``.
   * - DR17
     - low
     - Power came from the datapath alone.
     - Power read in ``whole`` in mixing mode after calibration, with the comparator's bias switched off by ``cmp_en``.
     - ``whole.power_mw`` at tt in run C with each supply's share. The controller's share, 0.23 mW at tt from the flow's power report (run D), is quoted beside it as an estimate.
   * - DR18
     - low
     - The late-calibration check only echoed, and the carrier window was fixed whatever the calibration time.
     - The normal window follows ``cal_done`` by 16 symbols, and the bench fails when it would end after ``mode`` rises.
     - ``whole`` at every corner in run C.
   * - DR19
     - high
     - A pattern change reaches the outputs 5.3 to 7.9 ns after its ``clk_cal`` edge at ss_cold, so a strobe 10 ns after the change sees only part of the step.
     - Two interleaved searches, two cycles a decision: the compared pattern is launched 20 ns before its strobe, the strobe rises on a rising edge, and ``sample`` rises and the trim changes on the next falling edge.
     - ``whole.arrival_to_strobe_ns`` at every corner, held to at least 10 ns by the project row ``strobe_margin`` (run C). ``comp_settle`` at ss_cold gives the share of a step at the latch input 10 and 12 ns after it arrives (``make comparator``).
   * - DR20
     - medium
     - A row on the distance between the final and the ideal code cannot tell a working loop from a dead one.
     - Hold the post-trim mismatch itself to 0.1 % (DR13).
     - As DR13.

   * - DR21
     - high
     - The capacitance-only extraction hid 22.6 and 24.1 ohm of output wiring (0.4 µm metal 2 exits, lanes fed at one point), which took ``core`` to 186.2 mV at tt, and the lanes bent the static levels.
     - Output straps of metal 3 and 4 over the active row, every unit on its own via stack, exits 15.6 and 16.5 µm wide (``doc/notes/core-output-exits.md``). Every bench that holds the drawn core simulates Magic's resistance extraction with the four current-carrying nets reduced exactly at DC (``tools/wires.py``).
     - Project rows ``output_outp`` and ``output_outn`` (1 ohm) in ``signoff/cuasdac_core.toml``, run G. ``core`` and ``core_levels`` on the reduced netlist against the full resistance extraction at tt and ff_cold (``make rc-check``, datasheet). ``core_levels`` at ff_cold moves by at most 0.086 %FS between the capacitance-only and the wired netlist.
   * - DR22
     - medium
     - ``tools/rails.py`` ignored a rail's length, so its rows could not fail, and the Vref+ crossings between MIM columns were narrow.
     - ``tools/rails.py`` retired. The rail figure is the mean transfer resistance between the tap drivers' sources on the reduced netlist. The lowest MIM row gave way to straps of metal 4 and 5 over the drivers.
     - ``tests/test_wires.py``: strips of 10, 100 and 1000 µm, a moved pin and a narrowed crossing drawn in Magic and extracted. Project rows ``rail_vrefp`` and ``rail_vrefn`` (30 mohm) miss at 68.3 and 37.5 mohm after three attempts and stand in ``signoff/pending`` (``doc/notes/core-reference-rails.md``). ``levels``, ``whole`` and ``model.im3_dbc`` carry the drawn rails (run G).
   * - DR23
     - medium
     - The array was mirror-symmetric, so a gradient moved taps k and 11-k in opposite directions.
     - Side a of every outer tap on the left and side b at the mirrored column, taps 5 and 6 interleaved. Every tap's centroid is on the centre, taps 5 and 6 within half a column.
     - ``make layout`` prints each tap's centroid offset. ``make gradient`` (±1 % across the array) moves every tap weight by at most 0.028 % and the taps of each pair k, 11-k apart by at most 0.044 % (commit 1f314f7, datasheet).
   * - DR24 to DR28
     - high to medium
     - The model's agreement sees only the carrier, the SNDR miss is set by the taps' rise-fall skew, and the parameter file and the measurement commands have gaps in their tests.
     - Not built yet.
     - None yet. The SNDR account in the datasheet and ``signoff/pending`` is corrected.
   * - DR29
     - medium
     - Tap 5's gate lines carried about three times tap 6's wiring, because they fed the trim multiplexers, so tap 5 switched 31 to 60 ps late.
     - The trim takes tap 5's data from its own buffers (``cuasdac_gate_copy``), and tap 6's gate lines carry identical buffers, in the schematic and the layout (``doc/notes/core-gate-line-copies.md``).
     - ``pair_edges`` at every corner, held to 5 ps by the project row ``centre_pair_edges`` (run G).
   * - DR30 to DR33
     - medium to low
     - The crossing from ``clk_cal`` into ``clkp`` is untimed, ``sample`` may fall late, the flow gates only routing and slack, and ``comp_decide`` does not use the controller's timing.
     - Not built yet.
     - None yet.
   * - DR34
     - high
     - An integrator cannot place the macro: one block is drawn, there is no macro layout or LEF, and the datasheet has no operating conditions, interface timing or start-up behaviour.
     - Each undrawn block, the macro layout and its LEF stand in ``signoff/pending``. The datasheet's tables of operating conditions, interface timing and start-up are not written yet.
     - ``signoff/pending``.
   * - DR35
     - medium
     - Skipped or unmet checks were not written down plainly.
     - The README and datasheet say which blocks are drawn, that antenna rules are not run and that the comparator's MIM plates must be split. The 30-minute aim for CI stands in ``signoff/pending``, and the README lists every run with its commit.
     - The README and the datasheet.
   * - DR36
     - low
     - Mixing-mode power was quoted without its stream, though the vdd share grows with the stream's share of repeated bits.
     - The datasheet and README name the committed stream and its share.
     - None; documents only.

Not closed: the comparator's 55 µm MIM plates exceed the kit generator's 30 µm limit and the full KLayout deck's 40 µm, and must be split when the comparator is drawn (``signoff/pending``). Closed in the review of the first landing: ``benches/clkbuf.sp`` loads ``clkn`` with 120 fF, its real fan-out, and the skew is quoted for that load; the trim ladder's monotonicity is quoted from all 64 codes (``make trim-sweep``).
