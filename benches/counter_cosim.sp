Epilot test-mode counter in Icarus under ngspice, counting a 152.6 MHz divout
* ----------------------------------------------------------------------------
* counter_cosim.sp    Counter co-simulation on an ideal divout
* ----------------------------------------------------------------------------

* Needs the counter compiled for d_cosim first, because ngspice waits for
* ever on a program that it cannot open:
*     python3 -m epilot.cosim build/cosim

.param vdd  = 1.8
.param fdiv = 152.6e6
.param tclk = 20n

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vsupply  vdd     0  {vdd}
vdivout  divout  0  pulse(0 {vdd} 1n 30p 30p {0.5 / fdiv - 30p} {1 / fdiv})

* tclk rises at 10 ns and every 20 ns after. Reset is low from 1 ns to 5 ns,
* not from time zero, which the Verilog would miss. start rises at 20 ns, so
* the edge at 30 ns takes it.
vtclk    tclk    0  pulse(0 {vdd} 9.95n 100p 100p {tclk / 2 - 100p} {tclk})
vrst_n   rst_n   0  pwl(0 {vdd} 0.95n {vdd} 1.05n 0 4.95n 0 5.05n {vdd})
vstart   start   0  pwl(0 0 19.95n 0 20.05n {vdd})

* ----------------------------------------------------------------------------
* Counter
* ----------------------------------------------------------------------------

* One threshold for both levels: an edge through an unknown band reaches the
* Verilog as 0-x-1, two posedges, which double-clocks every flip-flop.
acounter_in   [rst_n tclk divout start] [d_rst_n d_tclk d_divout d_start] counter_in
.model counter_in  adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)

acounter_one  d_1  counter_one
acounter_zero d_0  counter_zero
.model counter_one  d_pullup(load=0)
.model counter_zero d_pulldown(load=0)

* window = 12, most significant bit first
acounter [d_rst_n d_tclk d_divout d_start d_0 d_0 d_0 d_0 d_0 d_0 d_0 d_0 d_0 d_0 d_0 d_0 d_1 d_1 d_0 d_0]
+ [d_q23 d_q22 d_q21 d_q20 d_q19 d_q18 d_q17 d_q16 d_q15 d_q14 d_q13 d_q12
+  d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_done] counter_rtl
.model counter_rtl d_cosim simulation="ivlng" sim_args=["build/cosim/epilot_counter.vvp"] delay=10p

acounter_out [d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11
+ d_q12 d_q13 d_q14 d_q15 d_q16 d_q17 d_q18 d_q19 d_q20 d_q21 d_q22 d_q23 d_done]
+ [count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
+ count12 count13 count14 count15 count16 count17 count18 count19 count20 count21 count22 count23 done] counter_out
.model counter_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p)

* ----------------------------------------------------------------------------
* Analysis and check
* ----------------------------------------------------------------------------

* done rises at 370 ns, 350 ns after start
.control
set num_threads=1
tran 10p 375n 0 100p

let last    = length(time) - 1
let supply  = v(vdd)[last]
let count   = 0
let unknown = 0
let weight  = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  let level = v(count$bit)[last] / supply
  if level >= 0.75
    let count = count + weight
  else
    if level > 0.25
      let unknown = unknown + 1
    end
  end
  let weight = 2 * weight
end
let done_level = v(done)[last] / supply
let finished = done_level >= 0.75
let rose = 0
let half = supply / 2
meas tran rose when v(done)=$&half rise=1
* fdiv * window * tclk, from the parameters and window bits above
let expected = 152.6e6 * 12 * 20n

echo "count = $&count"
echo "expected = $&expected"
echo "done = $&finished"
if unknown > 0
  echo "error: $&unknown count bits undefined"
  echo "cosim FAIL"
  quit 1
end
if finished = 0
  echo "error: done is low at the end"
  echo "cosim FAIL"
  quit 1
end
if rose < 20n
  echo "error: done rose before start"
  echo "cosim FAIL"
  quit 1
end
if abs(count - expected) > 1
  echo "error: count $&count is more than one from $&expected"
  echo "cosim FAIL"
  quit 1
end
echo "cosim PASS: count $&count within one of $&expected"
quit 0
.endc

.end
