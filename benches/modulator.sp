pledith modulator bench: ones density, start-up and supply current of the whole circuit
.include ../spice/pledith_input_select.spice
.include ../spice/pledith_amplifier.spice
.include ../spice/pledith_switched_caps.spice
.include ../spice/pledith_integrator.spice
.include ../spice/pledith_comparator.spice
.include ../spice/pledith_flipflop.spice
.include ../spice/pledith_phase_generator.spice
.include ../build/pledith_control.spice
.include ../spice/pledith.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param fraction=0.25
.param period=31.25n

* supply ramp from 0 V; the bench's own drivers have a supply of their own, so the current is pledith's alone
vdd vdd 0 pwl(0 0 1u {vdd})
vdrive drive 0 pwl(0 0 1u {vdd})

* clock through a kit buffer, running from the start
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
xclock clk clock_source drive 0 sg13g2_buf_4

* reset released once the supply is up
vreset reset_source 0 pwl(0 0 1.1u 0 1.2u {vdd})
xreset reset_n reset_source drive 0 sg13g2_buf_1

* normal operation, dither on
xtest test drive 0 sg13g2_tielo
xdither dither_enable drive 0 sg13g2_tiehi

* input through 10 kOhm
vin input_source 0 {fraction*vdd}
rin input_source vin 10k

xdut vin clk reset_n test dither_enable bit
+ count_10 count_9 count_8 count_7 count_6 count_5 count_4 count_3 count_2 count_1 count_0 count_valid vdd 0 pledith

* next stages
xbit_load bit_sense bit drive 0 sg13g2_inv_1
cbit_sense bit_sense 0 2f
xcount_load_10 count_sense_10 count_10 drive 0 sg13g2_buf_1
xcount_load_9 count_sense_9 count_9 drive 0 sg13g2_buf_1
xcount_load_8 count_sense_8 count_8 drive 0 sg13g2_buf_1
xcount_load_7 count_sense_7 count_7 drive 0 sg13g2_buf_1
xcount_load_6 count_sense_6 count_6 drive 0 sg13g2_buf_1
xcount_load_5 count_sense_5 count_5 drive 0 sg13g2_buf_1
xcount_load_4 count_sense_4 count_4 drive 0 sg13g2_buf_1
xcount_load_3 count_sense_3 count_3 drive 0 sg13g2_buf_1
xcount_load_2 count_sense_2 count_2 drive 0 sg13g2_buf_1
xcount_load_1 count_sense_1 count_1 drive 0 sg13g2_buf_1
xcount_load_0 count_sense_0 count_0 drive 0 sg13g2_buf_1
xcount_valid_load count_valid_sense count_valid drive 0 sg13g2_buf_1

.save v(vdd) v(bit) v(xdut.f) v(xdut.p2) i(vdd)

.csparam supply={vdd}
.csparam period={period}
.csparam fraction={fraction}

.control
let settle_start = 32
let count_start = 64
let counted = 256
let step = 0.125e-9
let stop = (count_start + counted) * period + 1e-9
tran $&step $&stop 0 2n
rusage totaltime

* supply current over the counted clocks
let from = count_start * period
let to = (count_start + counted) * period
meas tran supply_average avg i(vdd) from=$&from to=$&to
let supply_current_ua = -supply_average * 1e6

* BIT's settling ahead of P2 rising, over the first 16 transitions counted
let half = supply / 2
let bit_margin_ns = 1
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
let first = ceil(0.9e-6 / period)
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

print ones density density_error startup_clocks supply_current_ua bit_margin_ns
.endc
.end
