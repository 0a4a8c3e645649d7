cuasdac calibration controller port map through d_cosim

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supply
vvdd vdd 0 1.8

* Stimulus through 100 ohm, with a second reset at 795 ns
vclk clk_src 0 pulse(0 1.8 10n 100p 100p 9.9n 20n)
vrst rst_src 0 pwl(0 0 45n 0 45.1n 1.8 795n 1.8 795.1n 0 845n 0 845.1n 1.8)
vcmp cmp_src 0 pwl(0 0 960n 0 960.1n 1.8 1060n 1.8 1060.1n 0)
vmode mode_src 0 pwl(0 1.8 700n 1.8 700.1n 0 745n 0 745.1n 1.8)
rclk clk_src clk_pin 100
rrst rst_src rst_pin 100
rcmp cmp_src cmp_pin 100
rmode mode_src mode_pin 100

* Input buffers
xbin0 clk_pin 0 0 vdd vdd clk_a sky130_fd_sc_hd__buf_2
xbin1 rst_pin 0 0 vdd vdd rst_a sky130_fd_sc_hd__buf_2
xbin2 cmp_pin 0 0 vdd vdd cmp_a sky130_fd_sc_hd__buf_2
xbin3 mode_pin 0 0 vdd vdd mode_a sky130_fd_sc_hd__buf_2

* Input bridges
* Give the bridge one threshold because an unknown state between two
* thresholds makes each clock edge count twice (0 to x, then x to 1).
abin [clk_a rst_a cmp_a mode_a] [clk_d rst_d cmp_d mode_d] bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p

* Controller
* The first node of each list is the MSB of the module's vector.
acal [mode_d cmp_d rst_d clk_d]
+ [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d sce_d pat_d sample_d strobe_d cmp_en_d cal_done_d mix_d
+ cal_fail_d] cal_cosim
.model cal_cosim d_cosim simulation="ivlng" sim_args=["cuasdac_cal_cosim"] delay=100p

* Output bridges
about [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d sce_d pat_d sample_d strobe_d cmp_en_d cal_done_d mix_d
+ cal_fail_d]
+ [trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b sce_b pat_b sample_b strobe_b cmp_en_b cal_done_b mix_b
+ cal_fail_b] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=100p t_fall=100p

* Output buffers with 5 fF wire load
xbout0 trim5_b 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbout1 trim4_b 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbout2 trim3_b 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbout3 trim2_b 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbout4 trim1_b 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbout5 trim0_b 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbout6 sce_b 0 0 vdd vdd sce sky130_fd_sc_hd__buf_2
xbout7 pat_b 0 0 vdd vdd pat sky130_fd_sc_hd__buf_2
xbout8 sample_b 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbout9 strobe_b 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xbout10 cmp_en_b 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbout11 cal_done_b 0 0 vdd vdd cal_done sky130_fd_sc_hd__buf_2
xbout12 mix_b 0 0 vdd vdd mix sky130_fd_sc_hd__buf_2
xbout13 cal_fail_b 0 0 vdd vdd cal_fail sky130_fd_sc_hd__buf_2
cl0 trim5 0 5f
cl1 trim4 0 5f
cl2 trim3 0 5f
cl3 trim2 0 5f
cl4 trim1 0 5f
cl5 trim0 0 5f
cl6 sce 0 5f
cl7 pat 0 5f
cl8 sample 0 5f
cl9 strobe 0 5f
cl10 cmp_en 0 5f
cl11 cal_done 0 5f
cl12 mix 0 5f
cl13 cal_fail 0 5f

.control
set num_threads=1
set ngbehavior=hsa
set outputs = ( trim5 trim4 trim3 trim2 trim1 trim0 sce pat sample strobe cmp_en cal_done mix cal_fail )

save v(rst_pin) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(sce) v(pat) v(sample)
+ v(strobe) v(cmp_en) v(cal_done) v(mix) v(cal_fail)
echo running the transient to 1600 ns
tran 1n 1600n

* Measure the calibration time
* Keep the results in variables because linearize makes a new plot.
let rst_up = -1
let done_up = -1
meas tran rst_up when v(rst_pin)=0.9 rise=1
meas tran done_up when v(cal_done)=0.9 rise=1
let edges_found = (rst_up gt 0) & (done_up gt 0)
let cal_time_ns = (done_up - rst_up) * 1e9
set edges_found = "$&edges_found"
set cal_time_ns = "$&cal_time_ns"

* Sample every output 7 ns and 17 ns after each clk_cal edge
* Cycle n of a run starts at 20 (n - 1) ns after its first clk_cal edge,
* which follows rst_n by 5 ns (50 ns and 850 ns). linearize keeps the 1 ns
* step, so index i is i ns. In the first run cmp is held low, so search A
* keeps no bit and search B keeps all, and mode is high during calibration,
* so any swap of two inputs shows here. In the second run cmp is high for
* the first three decisions, which gives codes 48 and 31, a mean of 40 and
* cal_fail low, so cal_fail cannot pass as a copy of cal_done.
linearize v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(sce) v(pat) v(sample) v(strobe) v(cmp_en) v(cal_done) v(mix) v(cal_fail)
let map_errors = 0
if $edges_found eq 0
  echo reset release or cal_done edge not found
  let map_errors = map_errors + 1
end
* Trial codes in decision order, then codes A and B, the mean and cal_fail
compose first_trials values 32 32 16 48 8 56 4 60 2 62 1 63
compose first_results values 0 63 32 1
compose second_trials values 32 32 48 16 56 24 52 28 50 30 49 31
compose second_results values 48 31 40 0
compose bit_weights values 32 16 8 4 2 1
foreach sig $outputs
  let errors_$sig = 0
end
let levels_bad = 0
let run = 1
repeat 2

  * Pick the trial codes, both search codes, the mean and cal_fail of the run
  if run eq 1
    let trials = first_trials
    let results = first_results
    let start = 50
  else
    let trials = second_trials
    let results = second_results
    let start = 850
  end
  let n = -1
  repeat 39
    let phase = 0
    repeat 2

      * Build the expected outputs of cycle n
      * Decision d registers its trial at the start of cycle 4 + 2d, puts it
      * on trim and samples in the second half, applies the compared pattern
      * at cycle 5 + 2d and is strobed through cycle 6 + 2d. The trim,
      * cal_done and cal_fail pins follow their registers on the falling
      * edge, so they are looked up half a cycle late (cycle m).
      let e_trim = 32
      let e_sce = 0
      let e_pat = 1
      let e_sample = 0
      let e_strobe = 0
      let e_cmp_en = 0
      let e_cal_done = 0
      let e_mix = 0
      let e_cal_fail = 0
      let m = n - 1 + phase
      if n ge 3 & n le 30
        let e_sce = 1
        let e_cmp_en = 1
      end
      if m ge 4 & m le 27
        let d = floor((m - 4) / 2)
        let e_trim = trials[d]
      end
      if n ge 4 & n le 27
        let d = floor((n - 4) / 2)
        if n eq 4 + 2 * d
          let e_sample = phase
        end
      end
      if n ge 5 & n le 28
        let d = floor((n - 5) / 2)
        let e_pat = d - 2 * floor(d / 2)
      end
      if n ge 6 & n le 28
        let e_strobe = n eq 2 * floor(n / 2)
      end
      if m eq 28
        let e_trim = trials[11]
      end
      if m eq 29
        let e_trim = results[0]
      end
      if m eq 30
        let e_trim = results[1]
      end
      let sample_time = start + 20 * (n - 1) + 7 + 10 * phase
      if m ge 31
        let e_trim = results[2]
        let e_cal_done = 1
        let e_cal_fail = results[3]
        let e_mix = (sample_time lt 700) | (sample_time gt 745)
      end

      * Split the trim code into bits
      let rest = e_trim
      let b = 0
      foreach sig trim5 trim4 trim3 trim2 trim1 trim0
        let e_$sig = floor(rest / bit_weights[b])
        let rest = rest - e_$sig * bit_weights[b]
        let b = b + 1
      end

      * Compare each output with its expected bit
      foreach sig $outputs
        let level = v($sig)[sample_time]
        let got = level gt 0.9
        if (level gt 0.3) & (level lt 1.5)
          let levels_bad = levels_bad + 1
        end
        if got ne e_$sig
          let errors_$sig = errors_$sig + 1
        end
      end
      let phase = phase + 1
    end
    let n = n + 1
  end
  let run = run + 1
end

* Report
echo output bit, port, mismatching samples of 156
let position = 13
foreach sig $outputs
  let count = errors_$sig
  echo "  digital_out[$&position] $sig $&count"
  let position = position - 1
  if count gt 0
    let map_errors = map_errors + 1
  end
end
if levels_bad gt 0
  echo "$&levels_bad samples between the logic levels"
  let map_errors = map_errors + 1
end
echo "map_errors = $&map_errors"
echo "cal_time_ns = $cal_time_ns"
.endc

.end
