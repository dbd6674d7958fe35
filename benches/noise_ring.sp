Ring noise: impulse sensitivity, device noise along the cycle, tail and buffer
* --------------------------------------------------------------------------
* noise_ring.sp    Ring phase noise and CLKOUT edge noise at one band
* --------------------------------------------------------------------------

.option method=trap

.param band   = 8
.param vctrl  = 0.325
.param fvco   = 5.754e9
.param qkick  = 0.2f
.param cdiv   = 2f
.include fit.inc

* The default sparse solver, because KLU gives wrong .noise results
.option sparse

.csparam vsup  = {vdd}
.csparam fvco  = {fvco}
.csparam qkick = {qkick}

* --------------------------------------------------------------------------
* Supply, control voltage and band
* --------------------------------------------------------------------------
* vctrl is held by a source, so the filter resistor's noise stays out of
* every run here. A 6 ps pulse on band0 starts the ring from its balance
* point, as in the ring bench.

Vsupply   vdd    0      {vdd}
Vctrl     vctrl  0      {vctrl}

Vband0    bset0  0      {vdd*(floor(band/1) - 2*floor(band/2))}
Vkick     bset0  bkick  pwl(0 0 2p 0.35 8p 0)
Vband1    bset1  0      {vdd*(floor(band/2) - 2*floor(band/4))}
Vband2    bset2  0      {vdd*(floor(band/4) - 2*floor(band/8))}
Vband3    bset3  0      {vdd*(floor(band/8) - 2*floor(band/16))}
Rband0    bkick  band0  1k
Rband1    bset1  band1  1k
Rband2    bset2  band2  1k
Rband3    bset3  band3  1k

* --------------------------------------------------------------------------
* Oscillator, divider load and buffer into the 20 fF CLKOUT load
* --------------------------------------------------------------------------

Xvco      vdd 0 vctrl band0 band1 band2 band3 out  vco
Cdivider  out    0      {cdiv}
Xbuf      vdd 0 out clkout  buf
Cclkout   clkout 0      20f

* --------------------------------------------------------------------------
* Charge kicks into the ring nodes and a current step into vring
* --------------------------------------------------------------------------
* The control section writes every waveform.

Ik1       0  xvco.n1     pwl(0 0 1 0)
Ik2       0  xvco.n2     pwl(0 0 1 0)
Ik3       0  xvco.n3     pwl(0 0 1 0)
Istep     0  xvco.vring  pwl(0 0 1 0)

* --------------------------------------------------------------------------
* Holds for the noise runs
* --------------------------------------------------------------------------
* Each node is tied to its source through a resistor that is open in the
* transients and 1 Ohm in the noise runs, a thousandth of a node's own
* resistance. The resistors are noiseless, so the noise current that a
* node's own devices deliver flows into its source, and Hm* gives it as a
* voltage (1 V per A).

Vhn1      hn1    0      0
Vhn2      hn2    0      0
Vhn3      hn3    0      0
Vhvr      hvr    0      0
Vhrin     hrin   0      0
Vhrout    hrout  0      0
Vhout     hout   0      0
Vhmid     hmid   0      0
Vhclk     hclk   0      0
Rhn1      hn1    xvco.n1     1e12  noisy=0
Rhn2      hn2    xvco.n2     1e12  noisy=0
Rhn3      hn3    xvco.n3     1e12  noisy=0
Rhvr      hvr    xvco.vring  1e12  noisy=0
Rhrin     hrin   xvco.rin    1e12  noisy=0
Rhrout    hrout  xvco.rout   1e12  noisy=0
Rhout     hout   out         1e12  noisy=0
Rhmid     hmid   xbuf.mid    1e12  noisy=0
Rhclk     hclk   clkout      1e12  noisy=0
Hmring    mring  0      poly(3) Vhn1 Vhn2 Vhn3 0 1 1 1
Hmvr      mvr    0      Vhvr    1
Hmrout    mrout  0      Vhrout  1
Hmout     mout   0      Vhout   1
Hmmid     mmid   0      Vhmid   1
Hmclk     mclk   0      Vhclk   1

* Input of the noise runs, which only report output noise
Vnin      nin    0      dc 0 ac 1
Rnin      nin    0      1k  noisy=0

.control
set noaskquit
let half  = vsup/2
let fails = 0
let twopi = 2*pi

* --------------------------------------------------------------------------
* Plan of the transients
* --------------------------------------------------------------------------
* Kick j lands (j + 1/2)/nk of a period after a CLKOUT rising edge, gap
* periods after the one before it, so the phase that it leaves is read at
* the last CLKOUT edge ahead of the next kick. Kicks four periods apart gave
* the same sensitivities within 3 % at tt. The step is 1/200 of the
* nominal period in every run, so the runs differ only by their kicks.

let nk     = 20
let gap    = 2
let tnom   = 1/fvco
let tmax   = tnom/200
let settle = 1.5n
let tread  = settle + (nk*gap + 3)*tnom
let tend   = tread + 14*tnom

* Results of the reference run
let t0     = 0
let tper   = 0
let kring  = 0
let vrefrun = 0
let tref   = vector(nk)
let vb1    = vector(nk)
let vb2    = vector(nk)
let vb3    = vector(nk)
let vbr    = vector(nk)
let chainu = vector(4)
let chains = vector(4)

* --------------------------------------------------------------------------
* Reference run, with a current step into vring after the kick window
* --------------------------------------------------------------------------
* The step, about 2 % of the tail current, gives the frequency's
* sensitivity to the tail current, read over four periods on each side.

let istep = 5u
let ts    = tread + 2*tnom
let wstep = vector(6)*0
let wstep[2] = ts
let wstep[4] = ts + 5p
let wstep[5] = istep
alter @istep[pwl] = wstep

tran $&tmax $&tend 0 $&tmax
let e0 = -1
let e1 = -1
meas tran e0 when v(clkout)=$&const.half rise=1 td=$&const.settle > /dev/null
let nper = nk*gap
let tde  = e0 - tnom/4
meas tran e1 when v(clkout)=$&const.half rise=$&nper td=$&tde > /dev/null
if e0 < 0 | e1 <= e0
  echo "error: too few CLKOUT edges in the reference run"
  quit 1
end
let const.t0   = e0
let const.tper = (e1 - e0)/(nper - 1)
let vr = -1
meas tran vr find v(xvco.vref) at=$&e0 > /dev/null
let const.vrefrun = vr

let fa0 = -1
let fa1 = -1
let fb0 = -1
let fb1 = -1
let tfa = ts - 5.5*tnom
let tfb = ts + 6*tnom
meas tran fa0 when v(clkout)=$&const.half rise=1 td=$&tfa > /dev/null
meas tran fa1 when v(clkout)=$&const.half rise=5 td=$&tfa > /dev/null
meas tran fb0 when v(clkout)=$&const.half rise=1 td=$&tfb > /dev/null
meas tran fb1 when v(clkout)=$&const.half rise=5 td=$&tfb > /dev/null
if fa0 < 0 | fa1 <= fa0 | fb0 < ts | fb1 <= fb0
  echo "error: too few CLKOUT edges around the vring current step"
  quit 1
end
let const.kring = (4/(fb1 - fb0) - 4/(fa1 - fa0))/istep

* Read edges and bias points along one period
let j = 0
while j < nk
  let tr = -1
  let tdj = t0 + ((j + 1)*gap - 0.25)*tper
  meas tran tr when v(clkout)=$&const.half rise=1 td=$&tdj > /dev/null
  let tb = t0 + (j + 0.5)*tper/nk
  let x1 = -99
  let x2 = -99
  let x3 = -99
  let xr = -99
  meas tran x1 find v(xvco.n1) at=$&tb > /dev/null
  meas tran x2 find v(xvco.n2) at=$&tb > /dev/null
  meas tran x3 find v(xvco.n3) at=$&tb > /dev/null
  meas tran xr find v(xvco.vring) at=$&tb > /dev/null
  let fails = fails + (tr lt 0) + (x1 eq -99) + (x2 eq -99) + (x3 eq -99) + (xr eq -99)
  let const.tref[j] = tr
  let const.vb1[j]  = x1
  let const.vb2[j]  = x2
  let const.vb3[j]  = x3
  let const.vbr[j]  = xr
  let j = j + 1
end
if fails > 0
  echo "error: $&fails reads of the reference run failed"
  quit 1
end

* --------------------------------------------------------------------------
* CLKOUT chain at one rising CLKOUT edge
* --------------------------------------------------------------------------
* Stages rin-rout, rout-out, out-mid and mid-clkout. Each gives the input
* at the moment its output crosses half the supply, and the output's slope
* there.

let c4 = -1
let c3 = -1
let c2 = -1
let c1 = -1
let tdc = t0 + 3*tper
meas tran c4 when v(clkout)=$&const.half rise=1 td=$&tdc > /dev/null
let tdc = c4 - tper/2
meas tran c3 when v(xbuf.mid)=$&const.half fall=1 td=$&tdc > /dev/null
let tdc = c3 - tper/2
meas tran c2 when v(out)=$&const.half rise=1 td=$&tdc > /dev/null
let tdc = c2 - tper/2
meas tran c1 when v(xvco.rout)=$&const.half fall=1 td=$&tdc > /dev/null
if c4 < 0 | c3 < 0 | c2 < 0 | c1 < 0 | c3 >= c4 | c2 >= c3 | c1 >= c2
  echo "error: the CLKOUT chain's crossings were not found in order"
  quit 1
end
let u1 = -1
let u2 = -1
let u3 = -1
let u4 = -1
meas tran u1 find v(xvco.rin) at=$&c1 > /dev/null
meas tran u2 find v(xvco.rout) at=$&c2 > /dev/null
meas tran u3 find v(out) at=$&c3 > /dev/null
meas tran u4 find v(xbuf.mid) at=$&c4 > /dev/null
* Slope from the values 1 ps either side of the crossing
let ya0 = -1
let yb0 = -1
let ya1 = -1
let yb1 = -1
let ya2 = -1
let yb2 = -1
let ya3 = -1
let yb3 = -1
let tsa = c1 - 1p
let tsb = c1 + 1p
meas tran ya0 find v(xvco.rout) at=$&tsa > /dev/null
meas tran yb0 find v(xvco.rout) at=$&tsb > /dev/null
let tsa = c2 - 1p
let tsb = c2 + 1p
meas tran ya1 find v(out) at=$&tsa > /dev/null
meas tran yb1 find v(out) at=$&tsb > /dev/null
let tsa = c3 - 1p
let tsb = c3 + 1p
meas tran ya2 find v(xbuf.mid) at=$&tsa > /dev/null
meas tran yb2 find v(xbuf.mid) at=$&tsb > /dev/null
let tsa = c4 - 1p
let tsb = c4 + 1p
meas tran ya3 find v(clkout) at=$&tsa > /dev/null
meas tran yb3 find v(clkout) at=$&tsb > /dev/null
let s1 = (yb0 - ya0)/2p
let s2 = (yb1 - ya1)/2p
let s3 = (yb2 - ya2)/2p
let s4 = (yb3 - ya3)/2p
if u1 < 0 | u2 < 0 | u3 < 0 | u4 < 0 | s1 >= 0 | s2 <= 0 | s3 >= 0 | s4 <= 0
  echo "error: the CLKOUT chain's inputs or slopes were not read"
  quit 1
end
let const.chainu[0] = u1
let const.chainu[1] = u2
let const.chainu[2] = u3
let const.chainu[3] = u4
let const.chains[0] = abs(s1)
let const.chains[1] = abs(s2)
let const.chains[2] = abs(s3)
let const.chains[3] = abs(s4)
setplot const
destroy all

* --------------------------------------------------------------------------
* Kicked runs, one ring node each, and a run of doubled kicks on n1
* --------------------------------------------------------------------------
* Each kick is a 2 ps triangle of charge qkick. The last run repeats the
* first nl kicks on n1 with twice the charge, to check that the shift
* scales with the charge. A kick's charge that reaches vring goes on moving
* the phase for a few periods, so part of it is read at the next kick. The
* doubled run has the same spacing, so it sees the same share.

let nl = 8
let wzero = vector(4)*0
let wzero[2] = 1
let d1   = vector(nk)
let d2   = vector(nk)
let d3   = vector(nk)
let dlin = vector(nk)
let run = 0
while run < 4
  let scale = 1 + (run = 3)
  let w = vector(6*nk + 2)*0
  let nused = 0
  let j = 0
  while j < nk
    if run < 3 | j < nl
      let tk = t0 + j*gap*tper + (j + 0.5)*tper/nk
      let i = 2 + 6*nused
      let w[i]   = tk - 1p
      let w[i+2] = tk
      let w[i+3] = scale*qkick/1p
      let w[i+4] = tk + 1p
      let nused = nused + 1
      let last = j
    end
    let j = j + 1
  end
  let w = w[0,6*nused + 1]
  alter @ik1[pwl] = wzero
  alter @ik2[pwl] = wzero
  alter @ik3[pwl] = wzero
  if run = 0 | run = 3
    alter @ik1[pwl] = w
  end
  if run = 1
    alter @ik2[pwl] = w
  end
  if run = 2
    alter @ik3[pwl] = w
  end
  let tstop = tref[last] + tper/2
  tran $&tmax $&tstop 0 $&tmax

  * The ring's start-up phase can differ between runs by some 0.7 ps,
  * since each operating point starts from the last one's solution, so the
  * delays count from the CLKOUT edge just ahead of the first kick.
  let tr = -1
  let tdj = t0 - tper/4
  meas tran tr when v(clkout)=$&const.half rise=1 td=$&tdj > /dev/null
  if tr < 0
    let const.fails = const.fails + 1
  end
  let start = tr - t0
  let j = 0
  while j <= last
    let tr = -1
    let tdj = tref[j] - tper/4
    meas tran tr when v(clkout)=$&const.half rise=1 td=$&tdj > /dev/null
    if tr < 0
      let const.fails = const.fails + 1
    end
    if run = 0
      let const.d1[j] = tr - tref[j] - start
    end
    if run = 1
      let const.d2[j] = tr - tref[j] - start
    end
    if run = 2
      let const.d3[j] = tr - tref[j] - start
    end
    if run = 3
      let const.dlin[j] = tr - tref[j] - start
    end
    let j = j + 1
  end
  setplot const
  destroy all
  let run = run + 1
end
if fails > 0
  echo "error: $&fails kicked edges were not found"
  quit 1
end

* Phase per unit charge, rad/C, from the rise of the delay at each kick
let h1 = vector(nk)
let h2 = vector(nk)
let h3 = vector(nk)
let hlin = vector(nk)*0
let j = 0
while j < nk
  let p1 = 0
  let p2 = 0
  let p3 = 0
  if j > 0
    let p1 = d1[j - 1]
    let p2 = d2[j - 1]
    let p3 = d3[j - 1]
  end
  let h1[j] = -twopi*(d1[j] - p1)/(tper*qkick)
  let h2[j] = -twopi*(d2[j] - p2)/(tper*qkick)
  let h3[j] = -twopi*(d3[j] - p3)/(tper*qkick)
  if j < nl
    let pl = 0
    if j > 0
      let pl = dlin[j - 1]
    end
    let hlin[j] = -twopi*(dlin[j] - pl)/(tper*2*qkick)
  end
  let j = j + 1
end
let hd = hlin[0,nl - 1] - h1[0,nl - 1]
let h0 = h1[0,nl - 1]
let linearity = sqrt(mean(hd^2)/mean(h0^2))

* --------------------------------------------------------------------------
* Device noise at the bias points
* --------------------------------------------------------------------------
* The ring nodes and vring are held at their values at phase (k + 1/2)/nk
* of the reference run, and each ring device's noise current is read at
* the held node it drives, where it is the sum of all three. A spectrum
* S(f) = W + F/f is fitted through 1 kHz and 10 MHz for each device, so
* that the NMOS and PMOS of a stage, which the cycle modulates differently,
* stay apart. The operating points start with source stepping, since
* gmin stepping fails on the ring and only costs time. The tail's noise
* into vring barely moves with the ring's phase, so it is taken at every
* fifth point, once the ring's own PMOS are taken out. It falls by about
* half from 10 to 100 MHz, where the loop passes the ring's noise, so its
* white part is the mean of the flicker-free spectrum over that decade,
* weighted by 1/f^2 as the ring turns it into phase. Below the corner of
* the band fingers' gate filter the spectrum has a plateau that a flicker
* fit at 1 kHz understates, up to 25 times from 10 kHz to 4 MHz at ss, and
* the loop already passes a tenth of the ring's noise at 3 MHz. So F is
* raised where needed until W + F/f covers the spectrum from 2.5 to 10 MHz,
* a quarter of the design bandwidth and up. Through the fitted loop at ss
* that put the tail's jitter 9 % above the one from the simulated spectrum,
* where the 1 kHz fit alone came 27 % below.

option gminsteps=0
let fl   = 1e3
let fh   = 1e7
let ftop = 1e8
let wn1 = vector(nk)
let wn2 = vector(nk)
let wn3 = vector(nk)
let wp1 = vector(nk)
let wp2 = vector(nk)
let wp3 = vector(nk)
let fn1 = vector(nk)
let fn2 = vector(nk)
let fn3 = vector(nk)
let fp1 = vector(nk)
let fp2 = vector(nk)
let fp3 = vector(nk)
let wtail = 0
let ftail = 0
let ntail = 0
let vrefop = 0
alter rhn1 resistance = 1
alter rhn2 resistance = 1
alter rhn3 resistance = 1
alter rhvr resistance = 1
let k = 0
while k < nk
  let x = vb1[k]
  alter vhn1 dc = $&x
  let x = vb2[k]
  alter vhn2 dc = $&x
  let x = vb3[k]
  alter vhn3 dc = $&x
  let x = vbr[k]
  alter vhvr dc = $&x

  op
  let const.vrefop = max(const.vrefop, abs(v(xvco.vref)/const.vrefrun - 1))
  setplot const
  destroy all

  noise v(mring) vnin dec 1 $&fl $&fh 1
  setplot previous
  let n = onoise_n.xvco.nn1^2
  let const.fn1[const.k] = (n[0] - n[4])/(1/const.fl - 1/const.fh)
  let const.wn1[const.k] = n[4] - const.fn1[const.k]/const.fh
  let n = onoise_n.xvco.np1^2
  let const.fp1[const.k] = (n[0] - n[4])/(1/const.fl - 1/const.fh)
  let const.wp1[const.k] = n[4] - const.fp1[const.k]/const.fh
  let n = onoise_n.xvco.nn2^2
  let const.fn2[const.k] = (n[0] - n[4])/(1/const.fl - 1/const.fh)
  let const.wn2[const.k] = n[4] - const.fn2[const.k]/const.fh
  let n = onoise_n.xvco.np2^2
  let const.fp2[const.k] = (n[0] - n[4])/(1/const.fl - 1/const.fh)
  let const.wp2[const.k] = n[4] - const.fp2[const.k]/const.fh
  let n = onoise_n.xvco.nn3^2
  let const.fn3[const.k] = (n[0] - n[4])/(1/const.fl - 1/const.fh)
  let const.wn3[const.k] = n[4] - const.fn3[const.k]/const.fh
  let n = onoise_n.xvco.np3^2
  let const.fp3[const.k] = (n[0] - n[4])/(1/const.fl - 1/const.fh)
  let const.wp3[const.k] = n[4] - const.fp3[const.k]/const.fh
  setplot const
  destroy all

  if k = 5*floor(k/5)
    noise v(mvr) vnin dec 5 $&fl $&ftop 1
    setplot previous
    let ring = onoise_n.xvco.nn1^2 + onoise_n.xvco.np1^2 + onoise_n.xvco.nn2^2
    let ring = ring + onoise_n.xvco.np2^2 + onoise_n.xvco.nn3^2 + onoise_n.xvco.np3^2
    let n = onoise_spectrum^2 - ring
    let f = (n[0] - n[20])/(1/const.fl - 1/const.fh)
    let band = frequency[20,25]
    let white = n[20,25] - f/band
    let w = mean(white/band)/mean(1/band)
    let cover = vecmax((n[17,20] - w)*frequency[17,20])
    let const.wtail = const.wtail + w
    let const.ftail = const.ftail + max(f, cover)
    let const.ntail = const.ntail + 1
    setplot const
    destroy all
  end
  let k = k + 1
end
let wtail = wtail/ntail
let ftail = ftail/ntail
if vrefop > 0.01
  echo "error: the held operating points lost the reference, vref moved by $&vrefop"
  quit 1
end

* --------------------------------------------------------------------------
* Ring phase noise
* --------------------------------------------------------------------------
* With h the phase per unit charge into a node, a noise current i between
* two nodes gives dphi/dt = (h_to - h_from) i. A PMOS of the ring takes its
* current from vring, where a charge moves the phase by hvr = 2 pi kring.
* White noise adds mean(h^2 W)/(2 pi f)^2 to S_phi and a device's flicker
* mean(h sqrt(F))^2/f/(2 pi f)^2, as in Hajimiri and Lee. The tail adds
* kring^2 S_i/f^2. S_phi is one-sided, twice the single-sideband L(f).
* Checked once at tt, band 8, against transients with a seeded white
* current of 1e-19 A^2/Hz into n1 (three seeds) and into vring (one seed):
* the CLKOUT edges' random walk over 2 to 20 periods came within 0.95 to
* 1.2 and 0.7 to 1.4 of these formulas.

let hvr = twopi*kring
let g1 = h1 - hvr
let g2 = h2 - hvr
let g3 = h3 - hvr
let nodew = mean(h1^2*wn1 + g1^2*wp1) + mean(h2^2*wn2 + g2^2*wp2) + mean(h3^2*wn3 + g3^2*wp3)
let nodef = mean(h1*sqrt(fn1))^2 + mean(g1*sqrt(fp1))^2
let nodef = nodef + mean(h2*sqrt(fn2))^2 + mean(g2*sqrt(fp2))^2
let nodef = nodef + mean(h3*sqrt(fn3))^2 + mean(g3*sqrt(fp3))^2
let ringw_nodes = nodew/twopi^2
let ringf_nodes = nodef/twopi^2
let ringw_tail  = kring^2*wtail
let ringf_tail  = kring^2*ftail

* --------------------------------------------------------------------------
* CLKOUT chain jitter
* --------------------------------------------------------------------------
* A stage's output node integrates its white noise current W over the time
* tau it takes to reach half the supply, tau = (vdd/2)/slope, so the edge
* moves by sqrt(W tau/2)/I, with I the stage's current at the crossing
* (the held source's current with the input at its crossing value).
* Alternate stages are held together, since a stage's output is the next
* one's input.

alter rhn1 resistance = 1e12
alter rhn2 resistance = 1e12
alter rhn3 resistance = 1e12
alter rhvr resistance = 1e12
let chainw = vector(4)
let chaini = vector(4)
let x = chainu[0]
alter vhrin dc = $&x
alter vhrout dc = $&half
let x = chainu[2]
alter vhout dc = $&x
alter vhmid dc = $&half
alter rhrin resistance = 1
alter rhrout resistance = 1
alter rhout resistance = 1
alter rhmid resistance = 1
op
let const.chaini[0] = abs(i(vhrout))
let const.chaini[2] = abs(i(vhmid))
setplot const
destroy all
noise v(mrout) vnin dec 1 $&fl $&fh
setplot previous
let s = onoise_spectrum^2
let const.chainw[0] = s[4] - (s[0] - s[4])/(1/const.fl - 1/const.fh)/const.fh
setplot const
destroy all
noise v(mmid) vnin dec 1 $&fl $&fh
setplot previous
let s = onoise_spectrum^2
let const.chainw[2] = s[4] - (s[0] - s[4])/(1/const.fl - 1/const.fh)/const.fh
setplot const
destroy all

alter rhrin resistance = 1e12
alter rhclk resistance = 1
let x = chainu[1]
alter vhrout dc = $&x
alter vhout dc = $&half
let x = chainu[3]
alter vhmid dc = $&x
alter vhclk dc = $&half
op
let const.chaini[1] = abs(i(vhout))
let const.chaini[3] = abs(i(vhclk))
setplot const
destroy all
noise v(mout) vnin dec 1 $&fl $&fh
setplot previous
let s = onoise_spectrum^2
let const.chainw[1] = s[4] - (s[0] - s[4])/(1/const.fl - 1/const.fh)/const.fh
setplot const
destroy all
noise v(mclk) vnin dec 1 $&fl $&fh
setplot previous
let s = onoise_spectrum^2
let const.chainw[3] = s[4] - (s[0] - s[4])/(1/const.fl - 1/const.fh)/const.fh
setplot const
destroy all

let tau = half/chains
let chainj = sqrt(chainw*tau/2)/chaini
let bufj = sqrt(mean(chainj^2)*4)

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------

if vecmin(wn1) <= 0 | vecmin(wn2) <= 0 | vecmin(wn3) <= 0 | vecmin(wp1) <= 0 | vecmin(wp2) <= 0 | vecmin(wp3) <= 0
  let fails = fails + 1
end
if wtail <= 0 | ftail <= 0 | vecmin(chainw) <= 0
  let fails = fails + 1
end
if fails > 0
  echo "error: a fitted white or flicker part is not positive"
  quit 1
end
let fring = 1/tper
let ringw = ringw_nodes + ringw_tail
let ringf = ringf_nodes + ringf_tail
let hrms  = sqrt(mean(h1^2 + h2^2 + h3^2)/3)
echo "ring_freq_hz = $&fring"
echo "ring_white_rad2hz = $&ringw"
echo "ring_flicker_rad2hz2 = $&ringf"
echo "ring_white_nodes_rad2hz = $&ringw_nodes"
echo "ring_white_tail_rad2hz = $&ringw_tail"
echo "ring_flicker_nodes_rad2hz2 = $&ringf_nodes"
echo "ring_flicker_tail_rad2hz2 = $&ringf_tail"
echo "ring_isf_rms_rad_per_c = $&hrms"
echo "ring_isf_linearity = $&linearity"
echo "ring_tail_gain_hz_per_a = $&kring"
echo "ring_tail_white_a2hz = $&wtail"
echo "ring_tail_flicker_a2 = $&ftail"
let j = 0
while j < 4
  let sj = chainj[j]
  let ij = chaini[j]
  echo "buffer_stage{$&j}_jitter_s = $&sj"
  echo "buffer_stage{$&j}_current_a = $&ij"
  let j = j + 1
end
echo "buffer_jitter_s = $&bufj"
let j = 0
while j < nk
  let a = h1[j]
  let b = h2[j]
  let c = h3[j]
  echo "isf_{$&j} = $&a $&b $&c"
  let j = j + 1
end
.endc

.end
