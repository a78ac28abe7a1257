pledith modulator bench: ones density, start-up and supply current of the whole circuit
.include ../spice/pledith_input_select.spice
.include ../spice/pledith_amplifier.spice
.include ../spice/pledith_switched_caps.spice
.include ../spice/pledith_integrator.spice
.include ../spice/pledith_comparator.spice
.include ../spice/pledith_flipflop.spice
.include ../spice/pledith_phase_generator.spice
.include ../spice/pledith.spice
.include pledith_control_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param fraction=0.25
.param period=31.25n
.param ramp=100n
.param logic_run=1

* The logic run puts the synthesised netlist on transistors, with the same clock path, for the
* logic's share of the current. The modulator run that follows takes the control logic from d_cosim.
.if (logic_run == 0)

* supply ramp from 0 V; the bench's own drivers have a supply of their own, so the current is pledith's alone
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vdrive drive 0 pwl(0 0 {ramp} {vdd})

* clock through a kit buffer, running from the start
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
xclock clk clock_source drive 0 sg13g2_buf_4

* reset released once the supply is up
vreset reset_source 0 pwl(0 0 {ramp+50n} 0 {ramp+51n} {vdd})
rreset reset_source reset_n 1k

* normal operation, dither on
* These pins reach only the logic, which runs in d_cosim here, and never move, so resistors set them
* in place of tie cells whose devices would be evaluated at every time point.
rtest test 0 10k
rdither drive dither_enable 10k

* input through 10 kOhm
vin input_source 0 {fraction*vdd}
rin input_source vin 10k

xdut vin clk reset_n test dither_enable bit
+ count_10 count_9 count_8 count_7 count_6 count_5 count_4 count_3 count_2 count_1 count_0 count_valid vdd 0 pledith

* next stages
xbit_load bit_sense bit drive 0 sg13g2_inv_1
cbit_sense bit_sense 0 2f

* the count outputs hold their reset level in normal operation, so their next stages are the
* input capacitance of a kit buf_1 (typical Liberty) and need no transistors
ccount_load_10 count_10 0 2.3f
ccount_load_9 count_9 0 2.3f
ccount_load_8 count_8 0 2.3f
ccount_load_7 count_7 0 2.3f
ccount_load_6 count_6 0 2.3f
ccount_load_5 count_5 0 2.3f
ccount_load_4 count_4 0 2.3f
ccount_load_3 count_3 0 2.3f
ccount_load_2 count_2 0 2.3f
ccount_load_1 count_1 0 2.3f
ccount_load_0 count_0 0 2.3f
ccount_valid_load count_valid 0 2.3f

.else

* the same clock path into the synthesised netlist, which alone sits on vlogic
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vlogic logic_vdd 0 pwl(0 0 {ramp} {vdd})
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
xclock clk clock_source vdd 0 sg13g2_buf_4
xphases clk p1 p1b p1d p1db p2 p2b vdd 0 pledith_phase_generator
xlogic_clock logic_clock p2 vdd 0 sg13g2_buf_2
vreset reset_source 0 pwl(0 0 {ramp+50n} 0 {ramp+60n} {vdd})
xreset reset_n reset_source vdd 0 sg13g2_buf_1
xtest test vdd 0 sg13g2_tielo
xdither dither_enable vdd 0 sg13g2_tiehi
xbit bit vdd 0 sg13g2_tielo
xlogic logic_clock reset_n test dither_enable bit dither_up dither_down test_select
+ count_10 count_9 count_8 count_7 count_6 count_5 count_4 count_3 count_2 count_1 count_0 count_valid logic_vdd 0 logic_on_transistors

* the loads the logic drives in pledith
cdither_up dither_up 0 3f
cdither_down dither_down 0 3f
ctest_select test_select 0 3f
ccount_10 count_10 0 2f
ccount_9 count_9 0 2f
ccount_8 count_8 0 2f
ccount_7 count_7 0 2f
ccount_6 count_6 0 2f
ccount_5 count_5 0 2f
ccount_4 count_4 0 2f
ccount_3 count_3 0 2f
ccount_2 count_2 0 2f
ccount_1 count_1 0 2f
ccount_0 count_0 0 2f
ccount_valid count_valid 0 2f

.endif

* The synthesised pledith_control in a scope of its own, so it does not meet the d_cosim one. Its
* test-mode counters sit behind the closed clock gate in normal operation and take only leakage,
* about 23 nA at tt_1v20_27c, so the run takes the cells that can switch and leaves them out.
.subckt logic_on_transistors clk reset_n test dither_enable bit dither_up dither_down test_select
+ count_10 count_9 count_8 count_7 count_6 count_5 count_4 count_3 count_2 count_1 count_0 count_valid VDD VSS
.include ../build/pledith_control_active.spice
xcontrol clk reset_n test dither_enable bit dither_up dither_down test_select
+ count_10 count_9 count_8 count_7 count_6 count_5 count_4 count_3 count_2 count_1 count_0 count_valid VDD VSS pledith_control
.ends logic_on_transistors

* KLU in place of the default Sparse solver, as in the integrator bench. The amplifier bench
* stays on Sparse, whose operating point KLU finds singular at the noise nodes of the switches.
* reltol=1e-3 gives the same bits and start-up as the configuration's 1e-4 in 0.6 of its Newton
* iterations. The logic run then reads 1.3 uA more, so the supply current is about 1.5 % high.
.options klu reltol=1e-3

.csparam supply={vdd}
.csparam period={period}
.csparam fraction={fraction}
.csparam ramp={ramp}

.control
* ngspice drops trtol from 7 to 1 in any deck that holds an XSPICE device, which doubled the
* time points of the analog blocks here. Back at 7, with reltol=1e-3, a step of 0.3 ns let the
* flip-flop's master flip in phase 2 while the comparator answered an overshoot of F, and two false
* ones pushed F out of its range. At 3 the run gives the same bits as reltol=1e-4.
set xtrtol = 3

let step = 0.125e-9

* The logic run serves only the supply current, which the specification gives at 1.2 V and 27 C,
* so it runs at 1.2 V alone. At ss_1v08_m20c, reltol=1e-3 and trtol 7 it stopped with 'timestep too
* small' in the supply ramp.
set logic_current = 0
if abs(supply - 1.2) lt 1e-6
  set logic_current = 1
end

* the control logic on transistors: reset released after the ramp, 16 clocks measured from the eighth
if $logic_current
  save i(vlogic)
  tran $&step 0.76u 0 2n
  rusage trantime traniter tranpoints
  if time[length(time) - 1] lt 0.76e-6 - 1e-12
    echo "error: the logic run stopped before its end"
    quit 1
  end
  meas tran logic_average avg i(vlogic) from=0.25u to=0.75u
  let supply_current_logic_ua = -logic_average * 1e6
  print supply_current_logic_ua
  set logic_ua = $&supply_current_logic_ua
end

* the modulator run's vectors go to the constant plot, where the measures below find them
alterparam logic_run = 0
reset
delete all
setplot const

* the first clock whose phase 2 ends after VDD reaches 90 %, then 32 clocks of settling
let first = ceil((0.9 * ramp + 0.5e-9) / period) - 1
let settle = 32
let counted = 256
let count_start = first + settle
let stop = (count_start + counted) * period + 1e-9
save v(vdd) v(bit) v(xdut.f) v(xdut.p2) i(vdd)
* a 1 ns step limit: with 2 ns the extracted core at ss_1v08_m20c stopped with 'timestep too small'
tran $&step $&stop 0 1n
rusage trantime traniter tranpoints
if time[length(time) - 1] lt stop - 1e-12
  echo "error: the modulator run stopped before its end"
  quit 1
end

* supply current over the counted clocks, the logic's share from the logic run
let from = count_start * period
let to = (count_start + counted) * period
meas tran analog_average avg i(vdd) from=$&from to=$&to
let supply_current_analog_ua = -analog_average * 1e6
if $logic_current
  let supply_current_ua = supply_current_analog_ua + $logic_ua
  print supply_current_ua
end

* BIT's settling ahead of P2 rising, over the first 16 transitions counted
let half = supply / 2
let bit_margin_ns = 1000
let k = 1
while k le 16
  meas tran bit_edge when v(bit)=$&half cross=$&k from=$&from
  meas tran switch_edge when v(xdut.p2)=$&half rise=1 from=$&bit_edge
  let margin = (switch_edge - bit_edge) * 1e9
  if margin lt bit_margin_ns
    let bit_margin_ns = margin
  end
  let k = k + 1
end
print supply_current_analog_ua bit_margin_ns

linearize v(vdd) v(bit) v(xdut.f)

* ones at the end of each counted phase 2
let ones = 0
let k = count_start
while k lt count_start + counted
  let at = floor(((k + 1) * period - 1e-9) / step)
  let ones = ones + (v(bit)[at] gt v(vdd)[at] / 2)
  let k = k + 1
end
let density = ones / counted
let density_error = density - fraction

* start-up: clocks from VDD at 90 % until F at every end of phase 2 stays within VDD/2 +- 0.3 V
let last_out = first - 1
let k = first
while k lt count_start + counted
  let at = floor(((k + 1) * period - 0.5e-9) / step)
  if abs(v(xdut.f)[at] - v(vdd)[at] / 2) gt 0.3
    let last_out = k
  end
  let k = k + 1
end
let startup_clocks = last_out + 1 - first
print ones density density_error startup_clocks
.endc
.end
