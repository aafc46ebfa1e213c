digitally-controlled comparator, bank and routed logic
* ------------------------------------------------------------------
* sfcomp.sp    bank at transistor level, logic in co-simulation
* ------------------------------------------------------------------
* sugra.sflash.sfcomp_bench writes the run's deck from this one. The
* kit and the extracted bank come in after the title line, with the
* parameters cycles, tstep and tstop, wire0 to wire30 and pin0 to
* pin30 (each hit's wire and logic pin), and the compiled logic in
* place of LOGIC. The logic holds three copies of the routed netlist,
* each with its own n_th, all on the same hits.

.param vref = 0.9

* ------------------------------------------------------------------
* Supplies, clock and input
* ------------------------------------------------------------------
* vin moves 1 ns into each cycle, while the units are in reset. The
* decision that starts at one rising edge is registered by the logic
* at the next, where the hits are read as well.

vdd  vdd_bank 0 {vdd}
vss  vss      0 0
vrf  vref     0 {vref}
vclk clk      0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vin  vin      0 pwl(RAMP)

xbank clk vin vref h30 h29 h28 h27 h26 h25 h24 h23 h22 h21 h20 h19 h18 h17 h16
+ h15 h14 h13 h12 h11 h10 h9 h8 h7 h6 h5 h4 h3 h2 h1 h0 vdd_bank vss sflash_bank

* hit wire and logic pin
ch0  h0  0 {wire0 + pin0}
ch1  h1  0 {wire1 + pin1}
ch2  h2  0 {wire2 + pin2}
ch3  h3  0 {wire3 + pin3}
ch4  h4  0 {wire4 + pin4}
ch5  h5  0 {wire5 + pin5}
ch6  h6  0 {wire6 + pin6}
ch7  h7  0 {wire7 + pin7}
ch8  h8  0 {wire8 + pin8}
ch9  h9  0 {wire9 + pin9}
ch10 h10 0 {wire10 + pin10}
ch11 h11 0 {wire11 + pin11}
ch12 h12 0 {wire12 + pin12}
ch13 h13 0 {wire13 + pin13}
ch14 h14 0 {wire14 + pin14}
ch15 h15 0 {wire15 + pin15}
ch16 h16 0 {wire16 + pin16}
ch17 h17 0 {wire17 + pin17}
ch18 h18 0 {wire18 + pin18}
ch19 h19 0 {wire19 + pin19}
ch20 h20 0 {wire20 + pin20}
ch21 h21 0 {wire21 + pin21}
ch22 h22 0 {wire22 + pin22}
ch23 h23 0 {wire23 + pin23}
ch24 h24 0 {wire24 + pin24}
ch25 h25 0 {wire25 + pin25}
ch26 h26 0 {wire26 + pin26}
ch27 h27 0 {wire27 + pin27}
ch28 h28 0 {wire28 + pin28}
ch29 h29 0 {wire29 + pin29}
ch30 h30 0 {wire30 + pin30}

* ------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------
* The bridges switch at half the supply with 1 ps of delay, so the
* logic registers the hits at the instant that the table reads them.
* A single threshold keeps clk from passing through x, which the flops
* would take as a second rising edge. Each bridge input is ideal, and
* the pin load is the capacitor above. The outputs come back as ideal
* levels, half the supply for x.
*
* The co-simulation passes on changes only. The flops start at x, but
* count and out read 0 until the first capture edge, so nothing is
* read before it.

.model to_logic   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model routed     d_cosim simulation="ivlng" sim_args=["LOGIC"] delay=10p

aclk [clk] [d_clk] to_logic
ahit [h30 h29 h28 h27 h26 h25 h24 h23 h22 h21 h20 h19 h18 h17 h16
+ h15 h14 h13 h12 h11 h10 h9 h8 h7 h6 h5 h4 h3 h2 h1 h0]
+ [d_h30 d_h29 d_h28 d_h27 d_h26 d_h25 d_h24 d_h23 d_h22 d_h21 d_h20 d_h19 d_h18 d_h17 d_h16
+ d_h15 d_h14 d_h13 d_h12 d_h11 d_h10 d_h9 d_h8 d_h7 d_h6 d_h5 d_h4 d_h3 d_h2 d_h1 d_h0] to_logic

* port order of the wrapper, most significant bit first
alogic [d_clk d_h30 d_h29 d_h28 d_h27 d_h26 d_h25 d_h24 d_h23 d_h22 d_h21 d_h20 d_h19 d_h18
+ d_h17 d_h16 d_h15 d_h14 d_h13 d_h12 d_h11 d_h10 d_h9 d_h8 d_h7 d_h6 d_h5 d_h4 d_h3 d_h2
+ d_h1 d_h0]
+ [d_a4 d_a3 d_a2 d_a1 d_a0 d_aout d_b4 d_b3 d_b2 d_b1 d_b0 d_bout
+ d_c4 d_c3 d_c2 d_c1 d_c0 d_cout] routed

aout [d_a4 d_a3 d_a2 d_a1 d_a0 d_aout d_b4 d_b3 d_b2 d_b1 d_b0 d_bout
+ d_c4 d_c3 d_c2 d_c1 d_c0 d_cout]
+ [a4 a3 a2 a1 a0 oa b4 b3 b2 b1 b0 ob c4 c3 c2 c1 c0 oc] from_logic

* ------------------------------------------------------------------
* Cycles
* ------------------------------------------------------------------
* Any XSPICE device lowers trtol from 7 to 1 for the whole circuit,
* which the bank's own benches do not. xtrtol keeps it at 7, so the
* bank steps as it does there.
*
* Each cycle's line holds vin before its decision edge, the bank's
* supply energy from 2 ns into the cycle to 2 ns into the next, the
* hits at the capture edge and every logic output 5 ns after it.

.control
set num_threads=1
set xtrtol=7
save v(clk) v(vin) v(vdd_bank) i(vdd) v(h0) v(h1) v(h2) v(h3) v(h4) v(h5) v(h6) v(h7)
+ v(h8) v(h9) v(h10) v(h11) v(h12) v(h13) v(h14) v(h15) v(h16) v(h17) v(h18)
+ v(h19) v(h20) v(h21) v(h22) v(h23) v(h24) v(h25) v(h26) v(h27) v(h28) v(h29) v(h30)
+ v(a0) v(a1) v(a2) v(a3) v(a4) v(oa) v(b0) v(b1) v(b2) v(b3) v(b4) v(ob)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(oc)
tran $&tstep $&tstop

let supply = -v(vdd_bank)*i(vdd)
meas tran level find v(vdd_bank) at=1n
let half = level/2

echo cycle capture_ns vin energy_fj h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15 h16 h17 h18 h19 h20 h21 h22 h23 h24 h25 h26 h27 h28 h29 h30 a0 a1 a2 a3 a4 oa b0 b1 b2 b3 b4 ob c0 c1 c2 c3 c4 oc > sfcomp.txt
let k = 0
while k lt cycles
  let before = k*10n + 4.9n
  let from = k*10n + 2n
  let to = from + 10n
  let edge = k + 2
  meas tran vin_k find v(vin) at=$&before
  meas tran energy integ supply from=$&from to=$&to
  meas tran capture when v(clk)=$&half rise=$&edge
  let energy_fj = energy*1e15
  let capture_ns = capture*1e9
  set line = ( $&k $&capture_ns $&vin_k $&energy_fj )
  let unit = 0
  while unit lt 31
    meas tran hit_k find v(h$&unit) at=$&capture
    set line = ( $line $&hit_k )
    let unit = unit + 1
  end
  let after = capture + 5n
  foreach copy a b c
    let bit = 0
    while bit lt 5
      meas tran bit_k find v($copy$&bit) at=$&after
      set line = ( $line $&bit_k )
      let bit = bit + 1
    end
    meas tran out_k find v(o$copy) at=$&after
    set line = ( $line $&out_k )
  end
  echo $line >> sfcomp.txt
  let k = k + 1
end
.endc

.end
