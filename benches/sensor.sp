Charge sensor on the pump, DAC and filter in lock timing
* --------------------------------------------------------------------------
* sensor.sp        Sensor reading against one gain step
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
* p alternates +0.5 (even cycles) and -0.5 (odd cycles), so every source
* repeats over two reference cycles. REF edge k is at t0 + k tref. UP runs
* from REF to DIV plus the PFD reset, DN is the reset pulse, win opens p
* periods after REF for four periods and smp rises eight periods after the
* window opens. chop follows sign(p) from the window's opening.

.param tvco  = 174p
.param tref  = 4n
.param trst  = 40p
.param edge  = 18p
.param h     = {edge/2}
.param t0    = 1.5n
.param t1    = {t0+tref}
.param pp    = 0.5
.param pn    = -0.5
.param vstart = 0.32
.param gcode = 128

* --------------------------------------------------------------------------
* Supply, reference and blocks
* --------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Iref  vdd   iref  20u
Xbias vdd 0 iref icp ioff idac isen bias
Xcp   vdd 0 up dn wincp icp ioff vctrl cp
Xdac  vdd 0 windac
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16
+ th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 bn0
+ bn1 bn2 gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 idac vctrl dac
Xlf   vctrl v1 0 lf
Xsen  vdd 0 vctrl v1 chop smp isen hold bit sensor
Cbit  bit   0     1f

* Hold released, as after LOCK
Vhold holds 0     0
Rhold holds hold  1k

* The integrator starts at rest, as it does after a few hundred cycles
.ic v(vctrl)={vstart} v(v1)={vstart}
+ v(xsen.inta)=0.378 v(xsen.intb)=0.378 v(xsen.vg)=0.378 v(xsen.vo)=0.378
+ v(xsen.plate)=0.378

* Corner values for the measurements
Vtv   tvn   0     {tvco}
Vcs   csn   0     {cscale}
Vgn   gcn   0     {gcode}

* --------------------------------------------------------------------------
* PFD, divider and logic edges, 18 ps ramps through 1 kOhm
* --------------------------------------------------------------------------
* Each pair of series sources gives the even and the odd cycle.

Vup1  upa   0     PULSE(0 {vdd} {t0-h} {edge} {edge} {(2+pp)*tvco+trst-edge} {2*tref})
Vup2  ups   upa   PULSE(0 {vdd} {t1-h} {edge} {edge} {(2+pn)*tvco+trst-edge} {2*tref})
Rup   ups   up    1k

Vdn1  dna   0     PULSE(0 {vdd} {t0+(2+pp)*tvco-h} {edge} {edge} {trst-edge} {2*tref})
Vdn2  dns   dna   PULSE(0 {vdd} {t1+(2+pn)*tvco-h} {edge} {edge} {trst-edge} {2*tref})
Rdn   dns   dn    1k

Vwi1  wina  0     PULSE(0 {vdd} {t0+pp*tvco-h} {edge} {edge} {4*tvco-edge} {2*tref})
Vwi2  wins  wina  PULSE(0 {vdd} {t1+pn*tvco-h} {edge} {edge} {4*tvco-edge} {2*tref})
Rwcp  wins  wincp  1k
Rwda  wins  windac 1k

Vsm1  smpa  0     PULSE(0 {vdd} {t0+(pp+8)*tvco-h} {edge} {edge} {4*tvco-edge} {2*tref})
Vsm2  smps  smpa  PULSE(0 {vdd} {t1+(pn+8)*tvco-h} {edge} {edge} {4*tvco-edge} {2*tref})
Rsmp  smps  smp   1k

Vchp  chops 0     PULSE(0 {vdd} {t0+pp*tvco-h} {edge} {edge} {tref+(pn-pp)*tvco-edge} {2*tref})
Rchp  chops chop  1k

* --------------------------------------------------------------------------
* DAC selects and gain code through 1 kOhm
* --------------------------------------------------------------------------
* Word 192 (p = +0.5) selects th0..th23, word 64 (p = -0.5) th0..th7. The
* upper group changes 1.5 ns ahead of REF, clear of both windows.

Vlo   sel0  0     {vdd}
Vhi   sel1  0     PULSE(0 {vdd} {t0-1.5n-h} {edge} {edge} {tref-edge} {2*tref})
Voff  sel2  0     0

Rt0   sel0  th0   1k
Rt1   sel0  th1   1k
Rt2   sel0  th2   1k
Rt3   sel0  th3   1k
Rt4   sel0  th4   1k
Rt5   sel0  th5   1k
Rt6   sel0  th6   1k
Rt7   sel0  th7   1k
Rt8   sel1  th8   1k
Rt9   sel1  th9   1k
Rt10  sel1  th10  1k
Rt11  sel1  th11  1k
Rt12  sel1  th12  1k
Rt13  sel1  th13  1k
Rt14  sel1  th14  1k
Rt15  sel1  th15  1k
Rt16  sel1  th16  1k
Rt17  sel1  th17  1k
Rt18  sel1  th18  1k
Rt19  sel1  th19  1k
Rt20  sel1  th20  1k
Rt21  sel1  th21  1k
Rt22  sel1  th22  1k
Rt23  sel1  th23  1k
Rt24  sel2  th24  1k
Rt25  sel2  th25  1k
Rt26  sel2  th26  1k
Rt27  sel2  th27  1k
Rt28  sel2  th28  1k
Rt29  sel2  th29  1k
Rt30  sel2  th30  1k
Rb0   sel2  bn0   1k
Rb1   sel2  bn1   1k
Rb2   sel2  bn2   1k

Vgc0  gc0   0     {vdd*(floor(gcode/1)-2*floor(gcode/2))}
Vgc1  gc1   0     {vdd*(floor(gcode/2)-2*floor(gcode/4))}
Vgc2  gc2   0     {vdd*(floor(gcode/4)-2*floor(gcode/8))}
Vgc3  gc3   0     {vdd*(floor(gcode/8)-2*floor(gcode/16))}
Vgc4  gc4   0     {vdd*(floor(gcode/16)-2*floor(gcode/32))}
Vgc5  gc5   0     {vdd*(floor(gcode/32)-2*floor(gcode/64))}
Vgc6  gc6   0     {vdd*(floor(gcode/64)-2*floor(gcode/128))}
Vgc7  gc7   0     {vdd*floor(gcode/128)}
Rg0   gc0   gain0 1k
Rg1   gc1   gain1 1k
Rg2   gc2   gain2 1k
Rg3   gc3   gain3 1k
Rg4   gc4   gain4 1k
Rg5   gc5   gain5 1k
Rg6   gc6   gain6 1k
Rg7   gc7   gain7 1k

* --------------------------------------------------------------------------
* Run and measurements
* --------------------------------------------------------------------------
* The sample of cycle k is the follower just before smp rises. Its change
* from cycle k-1, signed by p, is the sensor's reading of the net charge of
* comparison k. The follower gain comes from the window's own excursion, at
* the end of UP. The first four cycles settle the bias. A positive chopped
* charge means a DAC gain below the pump's, and one code step moves it by
* code_signal_uv, which gives the balanced code.

.control
tran 2p 177.5n
let tv = v(tvn)[0]
let cs = v(csn)[0]
let vd = v(vdd)[0]
let gcode = v(gcn)[0]
let q = (16.5*v(v1)+1.1*v(vctrl))/17.6

let k = 3
let nmeas = 0
let sy = 0
let sq = 0
let gyy = 0
let gqq = 0
let nbit = 0
let ones = 0
let swing = 1
let ybad = 0
let yp = 0
let qp = 0
while k < 44
  let pk = 0.5
  if k - 2*floor(k/2) > 0
    let pk = -0.5
  end
  let tr = 1.5e-9 + k*4e-9
  let ts = tr + (pk+8)*tv - 10e-12
  let tw = tr + (2+pk)*tv
  let tb = tr + (pk+12)*tv + 300e-12
  let yk = -99
  let qk = -99
  let yw = -99
  let qw = -99
  let bk = -99
  meas tran yk find v(xsen.follow) at=$&ts
  meas tran qk find q at=$&ts
  meas tran yw find v(xsen.follow) at=$&tw
  meas tran qw find q at=$&tw
  meas tran bk find v(bit) at=$&tb
  if yk = -99
    let ybad = ybad + 1
  end
  if qk = -99
    let ybad = ybad + 1
  end
  if yw = -99
    let ybad = ybad + 1
  end
  if qw = -99
    let ybad = ybad + 1
  end
  if bk = -99
    let ybad = ybad + 1
  end
  if k > 3
    let sgn = 1
    if pk < 0
      let sgn = -1
    end
    let sy = sy + sgn*(yk-yp)
    let sq = sq + sgn*(qk-qp)
    let gyy = gyy + (yw-yk)*(qw-qk)
    let gqq = gqq + (qw-qk)*(qw-qk)
    let nmeas = nmeas + 1
    let nbit = nbit + 1
    if bk > vd/2
      let ones = ones + 1
    end
    let dev = abs(bk-vd/2)/(vd/2)
    if dev < swing
      let swing = dev
    end
  end
  let yp = yk
  let qp = qk
  let k = k + 1
end

if ybad > 0
  echo "measure_failures = $&ybad"
  quit 1
end
let follower_gain = gyy/gqq
let sensor_out_uv = 1e6*sy/nmeas/follower_gain
let charge_out_uv = 1e6*sq/nmeas
let code_signal_uv = 1e6*0.003125*0.5*200e-6*tv/(17.6e-12*cs)
let sensor_code_ratio = sensor_out_uv/code_signal_uv
let sensor_error_uv = sensor_out_uv-charge_out_uv
let balanced_code = gcode+charge_out_uv/code_signal_uv
let bit_density = ones/nbit
let bit_swing = swing
echo "follower_gain = $&follower_gain"
echo "sensor_out_uv = $&sensor_out_uv"
echo "charge_out_uv = $&charge_out_uv"
echo "code_signal_uv = $&code_signal_uv"
echo "sensor_code_ratio = $&sensor_code_ratio"
echo "sensor_error_uv = $&sensor_error_uv"
echo "balanced_code = $&balanced_code"
echo "bit_density = $&bit_density"
echo "bit_swing = $&bit_swing"
echo "samples = $&nmeas"
.endc

.end
