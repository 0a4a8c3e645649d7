Design review
=============

The plan was reviewed before design by reviewers who had only the specification, the locked limits and the plan. They worked concrete cases by hand (network solves, a behavioural modulator, the kit's matching data) and ran no circuit simulation. A second review of the plan added DR11. Each finding below names the test or run that covers it in this project, or says what it waits for.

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
     - Transistor records of 1.44 µs (``transmit``) and 1.8 µs (``whole``) cost about 18 CPU minutes each at ss_cold, so CI with four corners, six mismatch samples and faults would take 85 to 120 minutes.
     - Records cut to 16 + 128 + 128 symbols (``transmit``) and calibration + 80 symbols (``whole``). Each bench sets ``minutes``. Circuit faults aim at ``levels`` and a model row.
     - CPU time of every bench at ss_cold, from the first full ``signoff run``, in the datasheet. The co-simulated controller doubles the time steps of ``whole`` and ``calibrate`` (see ``doc/notes/xspice-time-steps.md``).
   * - DR2
     - high
     - At ff_cold Ru is 17 % low, so the 1 ohm references give 0.24 % FS of static-level deviation alone. Gaps in reachable D, 0.1 ohm rails and a trim at an end code push it past 0.3 %.
     - Coefficients that reach every D from 0 to K, reference rails of 0.02 ohm in the schematic, trim held at code 32 in ``levels``.
     - ``levels`` at all four corners in CI, with ``tools/coefficients.py`` printing its own network solve for comparison (datasheet).
   * - DR3
     - high
     - A trim ladder joined to tap 5's driver node moves the weight by only ±0.1 %, so the search runs to a rail.
     - The ladder joins ``outp`` and ``outn`` through series units, 16 kohm in all, beside tap 5's own units.
     - ``trim`` bench, run with ``signoff sim`` at every corner: patterns A and B at codes 0, 31, 32 and 63, printing the step a code and the span in % of h5 (datasheet). ``signoff run`` skips it, because no locked row reads it.
   * - DR4
     - medium
     - The reference drop through 1 ohm follows the whole filter sum and gives -64 to -69 dBc of IM3, which other odd-order terms add to.
     - Every other IM3 term held under -72 dBc. The model solves the reference network for every symbol.
     - Waits for the model (``im3`` row pending).
   * - DR5
     - medium
     - 1.41 µm units give 1.0 to 1.4 % centre-pair mismatch at 3 sigma, and with a 2 mV comparator offset one search ends at a rail.
     - Units 2.85 µm wide. Comparator offset under 1 % of h5 at 3 sigma.
     - ``calibrate`` prints the pre-trim mismatch and both search codes and warns on a search that ends at 0 or 63. ``tb/cuasdac_cal_tb.sv`` runs the four sign combinations of mismatch (±8 codes) and offset (±16 codes). ``benches/comp_offset_sweep.sh`` gives the offset over 30 seeds. The 200-sample draw of the two unit groups is not built yet (pending).
   * - DR6
     - medium
     - kT/C of 200 fF capacitors is three trim steps of noise, which no noiseless transient shows.
     - Sampling capacitors of at least 2 pF a side (6 pF used), disconnected after ``cal_done``.
     - ``benches/comp_noise.sp`` at tt and ss_hot: ``.noise`` of the preamp plus kT/C, quoted in the datasheet as an estimate.
   * - DR7
     - medium
     - An agreement window that starts with unknown bits in the delay line moves the carrier by up to 0.72 dB.
     - At least 16 flush symbols, and the model is fed the same preceding bits.
     - Waits for the model (``agreement`` row pending). The stream ``tone_m4dbfs_agreement`` already holds 16 + 64 symbols.
   * - DR8
     - low
     - The plan quoted the rejection at 120 MHz alone for the whole 120 to 140 MHz band.
     - The 30 dB stopband stretch row is not expected to be met.
     - ``tools/coefficients.py`` prints the integrated rejection of the chosen set (5.2 dB from the linear noise-transfer function), lower than the plan's 9 to 14 dB. ``model.stopband_db`` waits for the model.
   * - DR9
     - low
     - Driver gates of 10 to 15 pF put power at 30 to 38 mW, not under 30 mW.
     - Budget corrected.
     - ``transmit.power_mw`` at tt in mixing mode, with ``power_vdd_mw``, ``power_vrefp_mw`` and ``power_vrefn_mw``.
   * - DR10
     - medium
     - A modulator with its noise-transfer zeros inside the unit circle gives -61 dBc of IM3 before any circuit acts.
     - Zeros on the unit circle at fs/4, out-of-band gain near 1.5.
     - ``tests/test_bpsdm.py``: two -10 dBFS tones through the ideal 12-tap filter, IM3 at most -72 dBc (measured -74.2 dBc).
   * - DR11
     - high
     - The carrier, the mixing tone and the model agreement are required on extracted transistors, but ``transmit`` and ``agreement`` run the schematic core. Layout parasitics that cost the 300 MHz tone 2.5 dB more than the 100 MHz tone would fail the row while ``transmit`` still passes.
     - Once the core is drawn, ``transmit`` and ``agreement`` include the core netlist extracted in the same CI run and fail when it is missing.
     - Not built yet: the layout does not exist, so the rows are met on the schematic only, and the extracted figures stand in ``signoff/pending``.
