Pump, DAC and loop filter in lock timing
* --------------------------------------------------------------------------
* pump.sp          Pump and DAC charge against p, ripple peaks
* --------------------------------------------------------------------------

.include spice/bias.sp
.include spice/cp.sp
.include spice/dac.sp
.include spice/lf.sp

.option method=trap

* --------------------------------------------------------------------------
* Timing
* --------------------------------------------------------------------------
* One reference cycle of 4 ns per p. REF edge k is at c(k). UP runs from REF
* to DIV plus the PFD reset, DN is the reset pulse alone, and the window opens
* p periods after REF for exactly four periods. Four cycles at p = 0 settle
* the bias nodes before the five measured cycles, whose p order is mixed the
* way the modulator mixes it.

.param tvco = 200p
.param vend = 0.20
.param tref = 4n
.param trst = 40p
.param edge = 18p
.param h    = {edge/2}

.param c0   = {1.5n+0*tref}
.param c1   = {1.5n+1*tref}
.param c2   = {1.5n+2*tref}
.param c3   = {1.5n+3*tref}
.param c4   = {1.5n+4*tref}
.param c5   = {1.5n+5*tref}
.param c6   = {1.5n+6*tref}
.param c7   = {1.5n+7*tref}
.param c8   = {1.5n+8*tref}
.param p0   = 0
.param p1   = 0
.param p2   = 0
.param p3   = 0
.param p4   = 0.5
.param p5   = -1
.param p6   = 0.9921875
.param p7   = -0.5
.param p8   = 0

* --------------------------------------------------------------------------
* Supply, reference and blocks
* --------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Iref  vdd   iref  20u
Xbias vdd 0 iref icp ioff idac isen bias

* Sensor bias lands on a diode like the sensor's own
Nsen  isen  isen  0     0     nmos_lvt nfin=2 l=42n

Xcp   vdd 0 up dn wincp icp ioff cpo cp
Vqcp  cpo   vctrl 0

Xdac  vdd 0 win
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16
+ th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 bn0
+ bn1 bn2 gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 idac daco dac
Vqdac daco  vctrl 0

Xlf   vctrl v1 0 lf
.ic v(vctrl)={vend} v(v1)={vend}

* C1 is held at vend in the run with the per-cell part only
.param rhold = 1T
Vhold hold  0     {vend}
Rhold hold  v1    {rhold}

* --------------------------------------------------------------------------
* PFD and divider edges, 18 ps ramps through 1 kOhm
* --------------------------------------------------------------------------

Vup   ups   0     PWL(0 0
+ {c0-h} 0  {c0+h} {vdd}  {c0+(2+p0)*tvco+trst-h} {vdd}  {c0+(2+p0)*tvco+trst+h} 0
+ {c1-h} 0  {c1+h} {vdd}  {c1+(2+p1)*tvco+trst-h} {vdd}  {c1+(2+p1)*tvco+trst+h} 0
+ {c2-h} 0  {c2+h} {vdd}  {c2+(2+p2)*tvco+trst-h} {vdd}  {c2+(2+p2)*tvco+trst+h} 0
+ {c3-h} 0  {c3+h} {vdd}  {c3+(2+p3)*tvco+trst-h} {vdd}  {c3+(2+p3)*tvco+trst+h} 0
+ {c4-h} 0  {c4+h} {vdd}  {c4+(2+p4)*tvco+trst-h} {vdd}  {c4+(2+p4)*tvco+trst+h} 0
+ {c5-h} 0  {c5+h} {vdd}  {c5+(2+p5)*tvco+trst-h} {vdd}  {c5+(2+p5)*tvco+trst+h} 0
+ {c6-h} 0  {c6+h} {vdd}  {c6+(2+p6)*tvco+trst-h} {vdd}  {c6+(2+p6)*tvco+trst+h} 0
+ {c7-h} 0  {c7+h} {vdd}  {c7+(2+p7)*tvco+trst-h} {vdd}  {c7+(2+p7)*tvco+trst+h} 0
+ {c8-h} 0  {c8+h} {vdd}  {c8+(2+p8)*tvco+trst-h} {vdd}  {c8+(2+p8)*tvco+trst+h} 0
+ )
Rup   ups   up    1k

Vdn   dns   0     PWL(0 0
+ {c0+(2+p0)*tvco-h} 0  {c0+(2+p0)*tvco+h} {vdd}  {c0+(2+p0)*tvco+trst-h} {vdd}  {c0+(2+p0)*tvco+trst+h} 0
+ {c1+(2+p1)*tvco-h} 0  {c1+(2+p1)*tvco+h} {vdd}  {c1+(2+p1)*tvco+trst-h} {vdd}  {c1+(2+p1)*tvco+trst+h} 0
+ {c2+(2+p2)*tvco-h} 0  {c2+(2+p2)*tvco+h} {vdd}  {c2+(2+p2)*tvco+trst-h} {vdd}  {c2+(2+p2)*tvco+trst+h} 0
+ {c3+(2+p3)*tvco-h} 0  {c3+(2+p3)*tvco+h} {vdd}  {c3+(2+p3)*tvco+trst-h} {vdd}  {c3+(2+p3)*tvco+trst+h} 0
+ {c4+(2+p4)*tvco-h} 0  {c4+(2+p4)*tvco+h} {vdd}  {c4+(2+p4)*tvco+trst-h} {vdd}  {c4+(2+p4)*tvco+trst+h} 0
+ {c5+(2+p5)*tvco-h} 0  {c5+(2+p5)*tvco+h} {vdd}  {c5+(2+p5)*tvco+trst-h} {vdd}  {c5+(2+p5)*tvco+trst+h} 0
+ {c6+(2+p6)*tvco-h} 0  {c6+(2+p6)*tvco+h} {vdd}  {c6+(2+p6)*tvco+trst-h} {vdd}  {c6+(2+p6)*tvco+trst+h} 0
+ {c7+(2+p7)*tvco-h} 0  {c7+(2+p7)*tvco+h} {vdd}  {c7+(2+p7)*tvco+trst-h} {vdd}  {c7+(2+p7)*tvco+trst+h} 0
+ {c8+(2+p8)*tvco-h} 0  {c8+(2+p8)*tvco+h} {vdd}  {c8+(2+p8)*tvco+trst-h} {vdd}  {c8+(2+p8)*tvco+trst+h} 0
+ )
Rdn   dns   dn    1k

* The DAC window adds the per-cell slots in series, the pump sees lock only
Vwin  wins  0     PWL(0 0
+ {c0+p0*tvco-h} 0  {c0+p0*tvco+h} {vdd}  {c0+(p0+4)*tvco-h} {vdd}  {c0+(p0+4)*tvco+h} 0
+ {c1+p1*tvco-h} 0  {c1+p1*tvco+h} {vdd}  {c1+(p1+4)*tvco-h} {vdd}  {c1+(p1+4)*tvco+h} 0
+ {c2+p2*tvco-h} 0  {c2+p2*tvco+h} {vdd}  {c2+(p2+4)*tvco-h} {vdd}  {c2+(p2+4)*tvco+h} 0
+ {c3+p3*tvco-h} 0  {c3+p3*tvco+h} {vdd}  {c3+(p3+4)*tvco-h} {vdd}  {c3+(p3+4)*tvco+h} 0
+ {c4+p4*tvco-h} 0  {c4+p4*tvco+h} {vdd}  {c4+(p4+4)*tvco-h} {vdd}  {c4+(p4+4)*tvco+h} 0
+ {c5+p5*tvco-h} 0  {c5+p5*tvco+h} {vdd}  {c5+(p5+4)*tvco-h} {vdd}  {c5+(p5+4)*tvco+h} 0
+ {c6+p6*tvco-h} 0  {c6+p6*tvco+h} {vdd}  {c6+(p6+4)*tvco-h} {vdd}  {c6+(p6+4)*tvco+h} 0
+ {c7+p7*tvco-h} 0  {c7+p7*tvco+h} {vdd}  {c7+(p7+4)*tvco-h} {vdd}  {c7+(p7+4)*tvco+h} 0
+ {c8+p8*tvco-h} 0  {c8+p8*tvco+h} {vdd}  {c8+(p8+4)*tvco-h} {vdd}  {c8+(p8+4)*tvco+h} 0
+ )
Vwcl  winc  wins  PULSE(0 {vdd} {38.6n-h} {edge} {edge} {4*tvco-edge} 2n)
Rwin  winc  win   1k
Rwcp  wins  wincp 1k

* --------------------------------------------------------------------------
* DAC selects and gain code through 1 kOhm
* --------------------------------------------------------------------------
* In the lock cycles th0..th7, th8..th15, th16..th23 and th24..th30 with the
* binary bits each follow one group source, for words 128 (warm-up), 192, 0,
* 255, 64 and 128. Select edges sit 1.5 ns ahead of REF, clear of every
* window. After 37.6 ns each line is raised alone for one window of the
* per-cell part, which starts with an empty slot for the switch charge.

Vg1   g1    0     PWL(0 {vdd}
+ 20n {vdd}  20.018n 0
+ 24n 0  24.018n {vdd}
+ 37.6n {vdd}  37.618n 0
+ )
Vg2   g2    0     PWL(0 {vdd}
+ 20n {vdd}  20.018n 0
+ 24n 0  24.018n {vdd}
+ 28n {vdd}  28.018n 0
+ 32n 0  32.018n {vdd}
+ 37.6n {vdd}  37.618n 0
+ )
Vg3   g3    0     PWL(0 0
+ 16n 0  16.018n {vdd}
+ 20n {vdd}  20.018n 0
+ 24n 0  24.018n {vdd}
+ 28n {vdd}  28.018n 0
+ )
Vg4   g4    0     PWL(0 0
+ 24n 0  24.018n {vdd}
+ 28n {vdd}  28.018n 0
+ )

Vs0   ts0   g1    PULSE(0 {vdd} 40.1n   {edge} {edge} 1.682n 1)
Vs1   ts1   g1    PULSE(0 {vdd} 42.1n   {edge} {edge} 1.682n 1)
Vs2   ts2   g1    PULSE(0 {vdd} 44.1n   {edge} {edge} 1.682n 1)
Vs3   ts3   g1    PULSE(0 {vdd} 46.1n   {edge} {edge} 1.682n 1)
Vs4   ts4   g1    PULSE(0 {vdd} 48.1n   {edge} {edge} 1.682n 1)
Vs5   ts5   g1    PULSE(0 {vdd} 50.1n   {edge} {edge} 1.682n 1)
Vs6   ts6   g1    PULSE(0 {vdd} 52.1n   {edge} {edge} 1.682n 1)
Vs7   ts7   g1    PULSE(0 {vdd} 54.1n   {edge} {edge} 1.682n 1)
Vs8   ts8   g2    PULSE(0 {vdd} 56.1n   {edge} {edge} 1.682n 1)
Vs9   ts9   g2    PULSE(0 {vdd} 58.1n   {edge} {edge} 1.682n 1)
Vs10  ts10  g2    PULSE(0 {vdd} 60.1n   {edge} {edge} 1.682n 1)
Vs11  ts11  g2    PULSE(0 {vdd} 62.1n   {edge} {edge} 1.682n 1)
Vs12  ts12  g2    PULSE(0 {vdd} 64.1n   {edge} {edge} 1.682n 1)
Vs13  ts13  g2    PULSE(0 {vdd} 66.1n   {edge} {edge} 1.682n 1)
Vs14  ts14  g2    PULSE(0 {vdd} 68.1n   {edge} {edge} 1.682n 1)
Vs15  ts15  g2    PULSE(0 {vdd} 70.1n   {edge} {edge} 1.682n 1)
Vs16  ts16  g3    PULSE(0 {vdd} 72.1n   {edge} {edge} 1.682n 1)
Vs17  ts17  g3    PULSE(0 {vdd} 74.1n   {edge} {edge} 1.682n 1)
Vs18  ts18  g3    PULSE(0 {vdd} 76.1n   {edge} {edge} 1.682n 1)
Vs19  ts19  g3    PULSE(0 {vdd} 78.1n   {edge} {edge} 1.682n 1)
Vs20  ts20  g3    PULSE(0 {vdd} 80.1n   {edge} {edge} 1.682n 1)
Vs21  ts21  g3    PULSE(0 {vdd} 82.1n   {edge} {edge} 1.682n 1)
Vs22  ts22  g3    PULSE(0 {vdd} 84.1n   {edge} {edge} 1.682n 1)
Vs23  ts23  g3    PULSE(0 {vdd} 86.1n   {edge} {edge} 1.682n 1)
Vs24  ts24  g4    PULSE(0 {vdd} 88.1n   {edge} {edge} 1.682n 1)
Vs25  ts25  g4    PULSE(0 {vdd} 90.1n   {edge} {edge} 1.682n 1)
Vs26  ts26  g4    PULSE(0 {vdd} 92.1n   {edge} {edge} 1.682n 1)
Vs27  ts27  g4    PULSE(0 {vdd} 94.1n   {edge} {edge} 1.682n 1)
Vs28  ts28  g4    PULSE(0 {vdd} 96.1n   {edge} {edge} 1.682n 1)
Vs29  ts29  g4    PULSE(0 {vdd} 98.1n   {edge} {edge} 1.682n 1)
Vs30  ts30  g4    PULSE(0 {vdd} 100.1n  {edge} {edge} 1.682n 1)
Vs31  bs0   g4    PULSE(0 {vdd} 102.1n  {edge} {edge} 1.682n 1)
Vs32  bs1   g4    PULSE(0 {vdd} 104.1n  {edge} {edge} 1.682n 1)
Vs33  bs2   g4    PULSE(0 {vdd} 106.1n  {edge} {edge} 1.682n 1)

Rs0   ts0   th0   1k
Rs1   ts1   th1   1k
Rs2   ts2   th2   1k
Rs3   ts3   th3   1k
Rs4   ts4   th4   1k
Rs5   ts5   th5   1k
Rs6   ts6   th6   1k
Rs7   ts7   th7   1k
Rs8   ts8   th8   1k
Rs9   ts9   th9   1k
Rs10  ts10  th10  1k
Rs11  ts11  th11  1k
Rs12  ts12  th12  1k
Rs13  ts13  th13  1k
Rs14  ts14  th14  1k
Rs15  ts15  th15  1k
Rs16  ts16  th16  1k
Rs17  ts17  th17  1k
Rs18  ts18  th18  1k
Rs19  ts19  th19  1k
Rs20  ts20  th20  1k
Rs21  ts21  th21  1k
Rs22  ts22  th22  1k
Rs23  ts23  th23  1k
Rs24  ts24  th24  1k
Rs25  ts25  th25  1k
Rs26  ts26  th26  1k
Rs27  ts27  th27  1k
Rs28  ts28  th28  1k
Rs29  ts29  th29  1k
Rs30  ts30  th30  1k
Rs31  bs0   bn0   1k
Rs32  bs1   bn1   1k
Rs33  bs2   bn2   1k

* Gain code 128
Rk0   0     gain0 1k
Rk1   0     gain1 1k
Rk2   0     gain2 1k
Rk3   0     gain3 1k
Rk4   0     gain4 1k
Rk5   0     gain5 1k
Rk6   0     gain6 1k
Rk7   vdd   gain7 1k

* --------------------------------------------------------------------------
* Runs and figures
* --------------------------------------------------------------------------
* Runs 1 to 4 start the real filter at either end of the control window, at
* 5.0 and 6.5 GHz. Run 5 holds C1 mid-window at 5.0 GHz and adds the
* per-cell part. Cycle charges are positive into vctrl, cell charges are
* positive out of it. Slopes and residuals come from a least-squares line
* through the five cycles.

.control
option klu
set noaskquit
let fail = 0
let pv = vector(5)
let pv[0] = 0.5
let pv[1] = -1
let pv[2] = 0.9921875
let pv[3] = -0.5
let pv[4] = 0
let pm = mean(pv)
let pd = pv - pm
let pss = mean(pd*pd)
let pspan = vecmax(pv) - vecmin(pv)

foreach run 1 2 3 4 5

  * Corner of the window and VCO period
  if $run = 1
    alterparam tvco = 200p
    alterparam vend = 0.20
    set tag = lo5g0
  end
  if $run = 2
    alterparam tvco = 200p
    alterparam vend = 0.45
    set tag = hi5g0
  end
  if $run = 3
    alterparam tvco = 153.846p
    alterparam vend = 0.20
    set tag = lo6g5
  end
  if $run = 4
    alterparam tvco = 153.846p
    alterparam vend = 0.45
    set tag = hi6g5
  end
  if $run = 5
    alterparam tvco = 200p
    alterparam vend = 0.325
    alterparam rhold = 1
    set tag = mid5g0
  end
  reset
  if $run = 5
    tran 2p 108.5n 0 10p
  else
    tran 2p 36.2n 0 10p
  end

  * Charge and extremes of each measured cycle
  let qcp = vector(5)
  let qdac = vector(5)
  let vhi = vector(5)
  let vlo = vector(5)
  let k = 0
  while k < 5
    let ta = (k+4)*4n + 0.1n
    let tb = ta + 4n
    let m = -1e9
    meas tran m integ i(vqcp) from=$&ta to=$&tb > /dev/null
    let fail = fail + (m eq -1e9)
    let qcp[k] = m*1e15
    let m = -1e9
    meas tran m integ i(vqdac) from=$&ta to=$&tb > /dev/null
    let fail = fail + (m eq -1e9)
    let qdac[k] = m*1e15
    let m = -1e9
    meas tran m max v(vctrl) from=$&ta to=$&tb > /dev/null
    let fail = fail + (m eq -1e9)
    let vhi[k] = m
    let m = -1e9
    meas tran m min v(vctrl) from=$&ta to=$&tb > /dev/null
    let fail = fail + (m eq -1e9)
    let vlo[k] = m
    let k = k + 1
  end

  * Slopes against p, linearity and residual
  let up_slope = mean(pd*qcp)/pss
  let up_fit = mean(qcp) + up_slope*pd
  let up_inl = vecmax(abs(qcp - up_fit))/abs(up_slope*pspan)*100
  let dac_slope = mean(pd*qdac)/pss
  let dac_fit = mean(qdac) + dac_slope*pd
  let dac_inl = vecmax(abs(qdac - dac_fit))/abs(dac_slope*pspan)*100
  let residual = (-dac_slope/up_slope - 1)*100
  let vmax = vecmax(vhi)
  let vmin = vecmin(vlo)
  if fail = 0
    echo "up_slope_fc_$tag = $&up_slope"
    echo "up_inl_pct_$tag = $&up_inl"
    echo "dac_slope_fc_$tag = $&dac_slope"
    echo "dac_p_inl_pct_$tag = $&dac_inl"
    echo "residual_pct_$tag = $&residual"
    echo "vctrl_max_v_$tag = $&vmax"
    echo "vctrl_min_v_$tag = $&vmin"
  end

  * Charge of each DAC cell at the nominal gain code
  if $run = 5
    let qcell = vector(35)
    let j = 0
    while j < 35
      let ta = 38n + j*2n + 0.3n
      let tb = ta + 2n
      let m = -1e9
      meas tran m integ i(vqdac) from=$&ta to=$&tb > /dev/null
      let fail = fail + (m eq -1e9)
      let qcell[j] = -m*1e15
      let j = j + 1
    end
    let qsw = qcell[0]
    if fail = 0
      echo "dac_switch_fc = $&qsw"
    end
    let j = 1
    while j < 32
      let i = j - 1
      let q = qcell[j] - qsw
      if fail = 0
        echo "dac_th{$&i}_fc = $&q"
      end
      let j = j + 1
    end
    let b = 0
    while b < 3
      let q = qcell[32+b] - qsw
      if fail = 0
        echo "dac_bn{$&b}_fc = $&q"
      end
      let b = b + 1
    end

    * Integral nonlinearity over all 256 words, cells in index order
    let qw = vector(256)
    let w = 1
    while w < 256
      let t = floor(w/8)
      let bits = w - 8*t
      let b2 = floor(bits/4)
      let b1 = floor((bits - 4*b2)/2)
      let b0 = bits - 4*b2 - 2*b1
      let q = b0*(qcell[32] - qsw) + b1*(qcell[33] - qsw) + b2*(qcell[34] - qsw)
      let i = 0
      while i < t
        let q = q + qcell[i+1] - qsw
        let i = i + 1
      end
      let qw[w] = q
      let w = w + 1
    end
    let qfs = qw[255]
    let wv = vector(256)
    let cell_inl = vecmax(abs(qw - qfs*wv/255))/qfs*100
    if fail = 0
      echo "dac_inl_pct = $&cell_inl"
    end
  end
end

* Figures over all runs
let vmaxv = vector(5)
let vminv = vector(5)
let upinlv = vector(5)
let dacinlv = vector(5)
let resv = vector(5)
let n = 0
foreach pl tran1 tran2 tran3 tran4 tran5
  let vmaxv[n] = {$pl}.vmax
  let vminv[n] = {$pl}.vmin
  let upinlv[n] = {$pl}.up_inl
  let dacinlv[n] = {$pl}.dac_inl
  let resv[n] = {$pl}.residual
  let n = n + 1
end
let vmax_all = vecmax(vmaxv)
let vmin_all = vecmin(vminv)
let up_inl_all = vecmax(upinlv)
let dac_inl_all = vecmax(dacinlv)
let res_lo = vecmin(resv)
let res_hi = vecmax(resv)
let up_slope = tran5.up_slope
let residual = tran5.residual

if fail > 0
  echo "pump: $&fail measures failed, no figures"
else

  * Charge of each cycle mid-window, for the loop model
  let k = 0
  foreach name p050 m100 p099 m050 p000
    let q = tran5.qcp[k]
    echo "cp_charge_fc_$name = $&q"
    let q = tran5.qdac[k]
    echo "dac_charge_fc_$name = $&q"
    let k = k + 1
  end

  echo "vctrl_max_v = $&vmax_all"
  echo "vctrl_min_v = $&vmin_all"
  echo "up_slope_fc = $&up_slope"
  echo "up_inl_pct = $&up_inl_all"
  echo "dac_p_inl_pct = $&dac_inl_all"
  echo "residual_pct = $&residual"
  echo "residual_min_pct = $&res_lo"
  echo "residual_max_pct = $&res_hi"
end
.endc

.end

