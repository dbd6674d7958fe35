Sensor under the logic's chop at gain codes either side of balance
* --------------------------------------------------------------------------
* sensor_chop.sp   Sensor mean output under the logic's own chop
* --------------------------------------------------------------------------

.include spice/bias.sp
.include spice/cp.sp
.include spice/dac.sp
.include spice/lf.sp
.include spice/sensor.sp

.option method=trap

* --------------------------------------------------------------------------
* Timing
* --------------------------------------------------------------------------
* The VCO clock runs at exactly 23 + 1/64 times the reference, so the
* divider edge E[k] walks against REF[k] by the modulator's own error. The
* reference is delayed by tshift, which sets E[k] - REF[k] = p[k] TVCO as in
* lock. UP runs from REF to DIV plus the reset, DN is the reset pulse, and
* the logic's divider taps give win and smp. The run checks the timing of
* every measured cycle against the DAC word.
*
* The DAC gain code comes from sources. It is code_high up to REF edge 49
* and code_low after it. Samples 8 to 45 and 55 to 72 are measured, two
* spans over which the logic's chop sums to zero, so that an offset ahead
* of the flip and the filter's drift in this open-loop run both cancel.

.param tvco      = {4n/23.015625}
.param trst      = 40p
.param tshift    = 775.3p
.param release   = 2.1n
.param code_high = 168
.param code_low  = 88
.param tswitch   = {2.7853n + 49*4n + 3n}
.param vstart    = 0.325
.param edge      = 18p

* --------------------------------------------------------------------------
* Supply, reference and blocks
* --------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Iref  vdd   iref  20u
Xbias vdd 0 iref icp ioff idac isen bias
Xcp   vdd 0 up dn win icp ioff vctrl cp
Xdac  vdd 0 win
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16
+ th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 bn0
+ bn1 bn2 gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 idac vctrl dac
Xlf   vctrl v1 0 lf
Xsen  vdd 0 vctrl v1 chop smp isen hold bit sensor
Cbit  bit   0     1f

* Hold released, as after LOCK
Vhold holds 0     0
Rhold holds hold  1k

* The latch starts resolved, because a comparator that starts balanced
* decides at random and stops the time step.
.ic v(vctrl)={vstart} v(v1)={vstart}
+ v(xsen.inta)=0.378 v(xsen.intb)=0.378 v(xsen.vg)=0.378 v(xsen.vo)=0.378
+ v(xsen.plate)=0.378 v(xsen.cmpp)=0 v(xsen.cmpn)={vdd} v(bit)={vdd}
+ v(xsen.bitb)=0

* --------------------------------------------------------------------------
* Clocks and logic
* --------------------------------------------------------------------------

Vctl  ctl   0     1
Avco  ctl   vco_d vco_clock
Aref  ctl   refo_d ref_clock
Ashf  refo_d ref_d ref_shift

.model vco_clock d_osc cntl_array=[0 2] freq_array=[{1/tvco} {1/tvco}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
.model ref_clock d_osc cntl_array=[0 2] freq_array=[250e6 250e6]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
.model ref_shift d_buffer rise_delay={1p+tshift} fall_delay={1p+tshift}

* rst_n is driven high at time zero and then low, since the compiled model
* starts with every input at zero and needs a falling edge to reset. The
* presets are band 8 and gain code 128, which this run does not use.
Vrst  rst   0     PWL(0 {vdd} 20p {vdd} 40p 0 {release} 0 {release+20p} {vdd})
Vhi   bhi   0     {vdd}
Vlo   blo   0     0

Ain   [bit rst bhi blo blo blo bhi blo blo blo blo blo blo blo]
+     [bit_d rst_d bp3_d bp2_d bp1_d bp0_d gp7_d gp6_d gp5_d gp4_d gp3_d gp2_d gp1_d gp0_d]
+     bridge_in

Alog  [vco_d bit_d rst_d ref_d bp3_d bp2_d bp1_d bp0_d
+      gp7_d gp6_d gp5_d gp4_d gp3_d gp2_d gp1_d gp0_d]
+     [th30_d th29_d th28_d th27_d th26_d th25_d th24_d th23_d th22_d th21_d
+      th20_d th19_d th18_d th17_d th16_d th15_d th14_d th13_d th12_d th11_d
+      th10_d th9_d th8_d th7_d th6_d th5_d th4_d th3_d th2_d th1_d th0_d
+      bn2_d bn1_d bn0_d gain7_d gain6_d gain5_d gain4_d gain3_d gain2_d
+      gain1_d gain0_d chop_d en_d div_d win_d smp_d]
+     logic

.model logic d_cosim simulation="$ROOT/build/cosim/sensor_chop_logic.so" delay=1p
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* Detector, set by REF and DIV while enabled and reset trst after both
Aup   en_d  ref_d NULL pfd_rst up_d upb_d pfd_flop
Adn   en_d  div_d NULL pfd_rst dn_d dnb_d pfd_flop
Arst  [up_d dn_d] pfd_rst pfd_and

.model pfd_flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=0
.model pfd_and d_and rise_delay={trst-2p} fall_delay=1e-12

* --------------------------------------------------------------------------
* Outputs to the blocks, 18 ps ramps through 1 kOhm
* --------------------------------------------------------------------------

Aout  [up_d dn_d win_d smp_d chop_d ref_d th30_d th29_d th28_d th27_d th26_d
+      th25_d th24_d th23_d th22_d th21_d th20_d th19_d th18_d th17_d th16_d
+      th15_d th14_d th13_d th12_d th11_d th10_d th9_d th8_d th7_d th6_d
+      th5_d th4_d th3_d th2_d th1_d th0_d
+      bn2_d bn1_d bn0_d]
+     [up_o dn_o win_o smp_o chop_o ref th30_o th29_o th28_o th27_o th26_o
+      th25_o th24_o th23_o th22_o th21_o th20_o th19_o th18_o th17_o th16_o
+      th15_o th14_o th13_o th12_o th11_o th10_o th9_o th8_o th7_o th6_o
+      th5_o th4_o th3_o th2_o th1_o th0_o
+      bn2_o bn1_o bn0_o]
+     bridge_out

.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise={edge} t_fall={edge}

Rup   up_o   up    1k
Rdn   dn_o   dn    1k
Rwin  win_o  win   1k
Rsmp  smp_o  smp   1k
Rchop chop_o chop  1k
Rref  ref    0     1k
Rth0   th0_o   th0   1k
Rth1   th1_o   th1   1k
Rth2   th2_o   th2   1k
Rth3   th3_o   th3   1k
Rth4   th4_o   th4   1k
Rth5   th5_o   th5   1k
Rth6   th6_o   th6   1k
Rth7   th7_o   th7   1k
Rth8   th8_o   th8   1k
Rth9   th9_o   th9   1k
Rth10  th10_o  th10  1k
Rth11  th11_o  th11  1k
Rth12  th12_o  th12  1k
Rth13  th13_o  th13  1k
Rth14  th14_o  th14  1k
Rth15  th15_o  th15  1k
Rth16  th16_o  th16  1k
Rth17  th17_o  th17  1k
Rth18  th18_o  th18  1k
Rth19  th19_o  th19  1k
Rth20  th20_o  th20  1k
Rth21  th21_o  th21  1k
Rth22  th22_o  th22  1k
Rth23  th23_o  th23  1k
Rth24  th24_o  th24  1k
Rth25  th25_o  th25  1k
Rth26  th26_o  th26  1k
Rth27  th27_o  th27  1k
Rth28  th28_o  th28  1k
Rth29  th29_o  th29  1k
Rth30  th30_o  th30  1k
Rbn0  bn0_o  bn0   1k
Rbn1  bn1_o  bn1   1k
Rbn2  bn2_o  bn2   1k

* Gain code, switched between the two spans
.func codebit(code, n) {floor(code/pow(2, n)) - 2*floor(code/pow(2, n+1))}

Vg0   gc0   0     PWL(0 {vdd*codebit(code_high, 0)} {tswitch} {vdd*codebit(code_high, 0)}
+                       {tswitch+edge} {vdd*codebit(code_low, 0)})
Vg1   gc1   0     PWL(0 {vdd*codebit(code_high, 1)} {tswitch} {vdd*codebit(code_high, 1)}
+                       {tswitch+edge} {vdd*codebit(code_low, 1)})
Vg2   gc2   0     PWL(0 {vdd*codebit(code_high, 2)} {tswitch} {vdd*codebit(code_high, 2)}
+                       {tswitch+edge} {vdd*codebit(code_low, 2)})
Vg3   gc3   0     PWL(0 {vdd*codebit(code_high, 3)} {tswitch} {vdd*codebit(code_high, 3)}
+                       {tswitch+edge} {vdd*codebit(code_low, 3)})
Vg4   gc4   0     PWL(0 {vdd*codebit(code_high, 4)} {tswitch} {vdd*codebit(code_high, 4)}
+                       {tswitch+edge} {vdd*codebit(code_low, 4)})
Vg5   gc5   0     PWL(0 {vdd*codebit(code_high, 5)} {tswitch} {vdd*codebit(code_high, 5)}
+                       {tswitch+edge} {vdd*codebit(code_low, 5)})
Vg6   gc6   0     PWL(0 {vdd*codebit(code_high, 6)} {tswitch} {vdd*codebit(code_high, 6)}
+                       {tswitch+edge} {vdd*codebit(code_low, 6)})
Vg7   gc7   0     PWL(0 {vdd*codebit(code_high, 7)} {tswitch} {vdd*codebit(code_high, 7)}
+                       {tswitch+edge} {vdd*codebit(code_low, 7)})
Rg0   gc0   gain0 1k
Rg1   gc1   gain1 1k
Rg2   gc2   gain2 1k
Rg3   gc3   gain3 1k
Rg4   gc4   gain4 1k
Rg5   gc5   gain5 1k
Rg6   gc6   gain6 1k
Rg7   gc7   gain7 1k

* The DAC word, read back for the timing check
Bword word  0     V = (8*(v(th0) + v(th1) + v(th2) + v(th3) + v(th4) + v(th5) + v(th6) + v(th7) + v(th8) + v(th9) + v(th10) + v(th11) + v(th12) + v(th13) + v(th14) + v(th15) + v(th16) + v(th17) + v(th18) + v(th19) + v(th20) + v(th21) + v(th22) + v(th23) + v(th24) + v(th25) + v(th26) + v(th27) + v(th28) + v(th29) + v(th30)) + v(bn0) + 2*v(bn1) + 4*v(bn2))/{vdd}

* Values for the control section
Vtv   tvn   0     {tvco}
Vtr   trn   0     {trst}

* --------------------------------------------------------------------------
* Run and measurements
* --------------------------------------------------------------------------
* Sample k follows REF edge k. u is the integrating capacitor's voltage
* (plate A less plate B) 3.5 ns after the edge, after the sample and
* before the next turn-over, d the decision read with it (+1 when bit is
* set) and s the chop at the sample. The change of u over sample k is the
* sensor's input less its feedback, so a least-squares fit of
*
*   u[k] - u[k-1] = mean_high (span one) or mean_low (span two) - f d[k-1]
*
* gives each span's mean input. Divided by 2 f it is the bit density less
* one half with the integrator's end state taken into account. A code
* above balance sinks too much charge where p is positive, where the chop
* is mostly high, so its mean must come out negative and the other's
* positive.
*
* The time step is 2.5 ps at most. At 5 ps ngspice stopped the run at ff
* with a collapsed step at a decision of the comparator, 12.8 ns in.

.control
tran 2p 295n 0 2.5p

let tv     = v(tvn)[0]
let tr     = v(trn)[0]
let vd     = v(vdd)[0]
let half   = vd/2
let uab    = v(xsen.inta) - v(xsen.intb)
let spans  = vector(4)
let spans[0] = 8
let spans[1] = 46
let spans[2] = 55
let spans[3] = 73

* Samples and timing of every measured cycle
let u    = vector(73)*0
let d    = vector(73)*0
let s    = vector(73)*0
let bad  = 0
let slip = 0
let slip_sum = 0
let slips = 0
let k = 7
while k lt 73
  let tref = 2.7853e-9 + k*4e-9
  let tu = tref + 3.5e-9
  let ts = tref + 9.5*tv
  let from = tref - 1.5*tv
  let mu = -99
  let mb = -99
  let mc = -99
  let me = -99
  let mr = -99
  let mw = -99
  meas tran mu find uab at=$&tu
  meas tran mb find v(bit) at=$&tu
  meas tran mc find v(chop) at=$&ts
  meas tran me when v(win)=$&half rise=1 td=$&from
  meas tran mr when v(ref)=$&half rise=1 td=$&from
  if me eq -99 or mr eq -99
    let bad = bad + 1
  else
    let tw = me + 2*tv
    meas tran mw find v(word) at=$&tw
  end
  if mu eq -99 or mb eq -99 or mc eq -99 or mw eq -99
    let bad = bad + 1
  else
    let u[k] = mu
    let d[k] = 2*(mb gt vd/2) - 1
    let s[k] = 2*(mc gt vd/2) - 1
    let c = (me - mr)/tv - (mw - 128)/128
    let slip_sum = slip_sum + c
    let slips = slips + 1
    if abs(c) gt slip
      let slip = abs(c)
    end
  end
  let k = k + 1
end
if bad gt 0
  echo "Error: $&bad cycles of the chop bench have a failed measure"
  quit 1
end

* Least squares for mean_high, mean_low and f
let a = vector(12)*0
let r = vector(3)*0
let sums = vector(2)*0
let ones = vector(2)*0
let counts = vector(2)*0
let span = 0
while span lt 2
  let k = spans[2*span]
  while k lt spans[2*span+1]
    let r[0] = 1 - span
    let r[1] = span
    let r[2] = -d[k-1]
    let du = u[k] - u[k-1]
    let i = 0
    while i lt 3
      let j = 0
      while j lt 3
        let a[4*i+j] = a[4*i+j] + r[i]*r[j]
        let j = j + 1
      end
      let a[4*i+3] = a[4*i+3] + r[i]*du
      let i = i + 1
    end
    let sums[span] = sums[span] + s[k]
    let ones[span] = ones[span] + (d[k] + 1)/2
    let counts[span] = counts[span] + 1
    let k = k + 1
  end
  let span = span + 1
end

let i = 0
while i lt 3
  let pivot = a[4*i+i]
  if abs(pivot) le 1e-9*abs(a[0]+a[5]+a[10])
    echo "Error: the chop bench fit is singular"
    quit 1
  end
  let j = 0
  while j lt 4
    let a[4*i+j] = a[4*i+j]/pivot
    let j = j + 1
  end
  let m = 0
  while m lt 3
    if m ne i
      let factor = a[4*m+i]
      let j = 0
      while j lt 4
        let a[4*m+j] = a[4*m+j] - factor*a[4*i+j]
        let j = j + 1
      end
    end
    let m = m + 1
  end
  let i = i + 1
end

* The edges must keep lock timing to within the word's rounding
let lock_timing_mean_ps  = 1e12*tv*slip_sum/slips
let lock_timing_worst_ps = 1e12*tv*slip
if abs(lock_timing_mean_ps) gt 1 or lock_timing_worst_ps gt 2
  echo "Error: E - REF is $&lock_timing_mean_ps ps from p TVCO on average and $&lock_timing_worst_ps ps at worst"
  quit 1
end

let feedback = a[11]
if feedback le 0
  echo "Error: the sensor feedback does not oppose its decision"
  quit 1
end
if sums[0] ne 0 or sums[1] ne 0
  echo "Error: the chop does not sum to zero over a span ($&sums)"
  quit 1
end

let chop_mean_high_uv  = 1e6*a[3]
let chop_mean_low_uv   = 1e6*a[7]
let chop_density_high  = a[3]/(2*feedback)
let chop_density_low   = a[7]/(2*feedback)
let chop_bits_high     = ones[0]/counts[0] - 0.5
let chop_bits_low      = ones[1]/counts[1] - 0.5
let chop_feedback_uv   = 1e6*feedback
let chop_signs         = (a[7] gt 0) - (a[7] lt 0) - (a[3] gt 0) + (a[3] lt 0)
echo "chop_mean_high_uv = $&chop_mean_high_uv"
echo "chop_mean_low_uv = $&chop_mean_low_uv"
echo "chop_density_high = $&chop_density_high"
echo "chop_density_low = $&chop_density_low"
echo "chop_bits_high = $&chop_bits_high"
echo "chop_bits_low = $&chop_bits_low"
echo "chop_feedback_uv = $&chop_feedback_uv"
echo "lock_timing_mean_ps = $&lock_timing_mean_ps"
echo "lock_timing_worst_ps = $&lock_timing_worst_ps"
echo "chop_signs = $&chop_signs"
.endc

.end
