* --------------------------------------------------------------------------
* vco.sp           Three-stage current-fed ring oscillator
* --------------------------------------------------------------------------

.subckt vco vdd vss vctrl band0 band1 band2 band3 out

* --------------------------------------------------------------------------
* Reference current
* --------------------------------------------------------------------------
* The current is Vgs(Nr1)/Rref. Nr1 runs far below its zero-temperature-
* coefficient density, so the current falls by about 30 % from -40 C to
* 100 C. The band currents below take their slopes from it. A PTAT reference
* in its place moves the ring by about half of its frequency over that range.

Nrp1  pref   pref   vdd    vdd   pmos_lvt  nfin=16  l=42n   $ wide, keeps pref high for the Nr2 drain
Nrp2  qref   pref   vdd    vdd   pmos_lvt  nfin=16  l=42n   $ matches Nrp1, 1:1 copy into Nr1
Nrq   dref   pref   qref   vdd   pmos_slvt nfin=32  l=42n   $ low-Vt cascode, holds Nrp2 Vsd against vdd
Nr1   dref   vref   vss    vss   nmos_slvt nfin=16  l=42n   $ 0.35 uA per fin, sets the temperature slope
Nr2   pref   dref   vref   vss   nmos_slvt nfin=8   l=42n   $ follower, drives Rref with Vgs(Nr1)
Rref  vref   vss    {36k*rscale}

* start-up
Rsu   vdd    start  {10meg*rscale}
Nsd   start  vref   vss    vss   nmos_slvt nfin=2   l=42n   $ clamps start low once vref is up, at ss too
Nsi   pref   start  vss    vss   nmos_lvt  nfin=1   l=42n   $ pulls pref down only while the reference is off

* reference filter
* The fingers carry many times the current of Nr1, so the reference's own
* noise would reach the tail almost unattenuated. Rflt and Cflt take it out
* above 80 kHz, far inside the loop bandwidth, below which the loop
* suppresses the ring's noise. The gates draw no DC current, so Rflt drops
* under 0.1 mV. Rflt's own noise passes in full below the corner, so Rflt is
* kept low and Cflt made large.
*
* The time constant is 2.9 us at ss, so after power-up vbias needs about
* 25 us to come within 0.1 mV of vref. The bias settle ahead of band search
* must be at least that long.

Rflt  vref   vbias  {200k*rscale}
Cflt  vbias  vss    {10p*cscale}

* cascode bias, about 0.45 V
Nrp3  ncas   pref   vdd    vdd   pmos_lvt  nfin=4   l=42n   $ quarter of the reference current
Nrd   ncas   ncas   vss    vss   nmos_rvt  nfin=1   l=200n  $ weak diode lifts ncas above the finger drains

* --------------------------------------------------------------------------
* Band currents
* --------------------------------------------------------------------------
* From -40 C to 100 C the ring runs 16 to 26 % faster per unit current, most
* in the low bands, where the fixed band capacitance weighs more, and the
* V-to-I current at a fixed vctrl rises by about 1 uA. An slvt fin on vref
* copies the reference and falls by 30 %. An lvt fin on the same gate carries
* about a twentieth of an slvt fin's current at -40 C and an eighth at 100 C,
* so its current rises by 80 %. Each current mixes the two: the base falls
* fast enough to cancel the V-to-I rise, and the steps fall less. With slvt
* fins alone bands 0 to 4 drifted 5.5 to 10 % over that range at tt.
*
* The reference's slope follows Vt, so no one mix holds the bands at every
* corner. From -40 C to 100 C they move by -0.2 to -0.8 % at tt, +0.2 to
* +1.1 % at ss and -1.0 to -1.4 % at ff, and the lvt shares are set to split
* the band temperature margin between ss and ff.
*
* band3..band0 steer 8, 4, 2 and 1 steps of 21 slvt and 126 lvt fins, so
* the tail sees equal current steps per code. The fingers and the V-to-I carry
* the whole tail current and the tail mirror is 1:1, because the bias chain's
* noise reaches the ring multiplied by the mirror ratio.
*
* vbias sits behind the 2 us filter, so any charge that the finger gates take
* or give back stays on it for microseconds as a frequency error. Every
* finger therefore runs at all times at the same current and drain voltage:
* each group has its own cascode at the base group's current density, and a
* switch pair above the cascode steers the group's current into pgate or
* into a dummy diode that sits near pgate. A band switch then moves only the
* cascode drains, which the cascodes keep off the fingers.

Nob   nsum   vbias  vss    vss   nmos_slvt nfin=700 l=42n   $ base current, sets the bottom of band 0
Nobt  nsum   vbias  vss    vss   nmos_lvt  nfin=336 l=42n   $ base share rising with temperature
Nb0   dbit0  vbias  vss    vss   nmos_slvt nfin=21  l=42n   $ one step
Nbt0  dbit0  vbias  vss    vss   nmos_lvt  nfin=126 l=42n   $ one step, share rising with temperature
Nb1   dbit1  vbias  vss    vss   nmos_slvt nfin=42  l=42n   $ two steps
Nbt1  dbit1  vbias  vss    vss   nmos_lvt  nfin=252 l=42n   $ two steps, share rising with temperature
Nb2   dbit2  vbias  vss    vss   nmos_slvt nfin=84  l=42n   $ four steps
Nbt2  dbit2  vbias  vss    vss   nmos_lvt  nfin=504 l=42n   $ four steps, share rising with temperature
Nb3   dbit3  vbias  vss    vss   nmos_slvt nfin=168 l=42n   $ eight steps
Nbt3  dbit3  vbias  vss    vss   nmos_lvt  nfin=1008 l=42n  $ eight steps, share rising with temperature

* cascodes, 1.4 uA a fin in every group so all finger drains sit alike
Nc    pgate  ncas   nsum   vss   nmos_lvt  nfin=132 l=21n   $ base, keeps the fingers off the vdd-tracking pgate
Nc0   cbit0  ncas   dbit0  vss   nmos_lvt  nfin=6   l=21n   $ one step
Nc1   cbit1  ncas   dbit1  vss   nmos_lvt  nfin=12  l=21n   $ two steps
Nc2   cbit2  ncas   dbit2  vss   nmos_lvt  nfin=24  l=21n   $ four steps
Nc3   cbit3  ncas   dbit3  vss   nmos_lvt  nfin=48  l=21n   $ eight steps

* steering pairs, an NMOS to the ring and a PMOS to the dummy on the same
* band bit, so no inverter is needed and both are off for a few ps at a
* switch, which the cascode drain rides out
Nsr0  pgate  band0  cbit0  vss   nmos_slvt nfin=6   l=21n   $ to the ring, 20 mV at ss keeps the cascode saturated
Nsd0  ndum   band0  cbit0  vdd   pmos_slvt nfin=4   l=21n   $ to the dummy, 30 mV at ss keeps the cascode saturated
Nsr1  pgate  band1  cbit1  vss   nmos_slvt nfin=12  l=21n   $ to the ring, 20 mV at ss keeps the cascode saturated
Nsd1  ndum   band1  cbit1  vdd   pmos_slvt nfin=8   l=21n   $ to the dummy, 30 mV at ss keeps the cascode saturated
Nsr2  pgate  band2  cbit2  vss   nmos_slvt nfin=24  l=21n   $ to the ring, 20 mV at ss keeps the cascode saturated
Nsd2  ndum   band2  cbit2  vdd   pmos_slvt nfin=16  l=21n   $ to the dummy, 30 mV at ss keeps the cascode saturated
Nsr3  pgate  band3  cbit3  vss   nmos_slvt nfin=48  l=21n   $ to the ring, 20 mV at ss keeps the cascode saturated
Nsd3  ndum   band3  cbit3  vdd   pmos_slvt nfin=32  l=21n   $ to the dummy, 30 mV at ss keeps the cascode saturated
Ndd   ndum   ndum   vdd    vdd   pmos_lvt  nfin=96  l=42n   $ dummy diode at Npd's density for 15 steps

* --------------------------------------------------------------------------
* V-to-I
* --------------------------------------------------------------------------
* Rv sets the gain, so Kvco scales with the resistor spread and stays flat
* over temperature. The only load on vctrl is the gate of Nv.

Nv    pgate  vctrl  vsrc   vss   nmos_slvt nfin=56  l=42n   $ low Vt keeps it conducting at vctrl 0.2 V
Rv    vsrc   vss    {5.771k*rscale}

* --------------------------------------------------------------------------
* Stacked PMOS tail
* --------------------------------------------------------------------------
* Nptc is a low-Vt cascode driven from pgate, so Npt keeps 0.1 V or more of
* Vsd at ss. Cpg and Cpref make the mirror gates follow vdd ripple, which
* the mirrors then reject. pgate is in the tuning path, so Cpg is sized
* with Npd to hold its pole near the one the loop was designed with.

Npd   pgate  pgate  vdd    vdd   pmos_lvt  nfin=224 l=42n   $ diode of the summed current, 140 to 350 uA
Npt   ptail  pgate  vdd    vdd   pmos_lvt  nfin=224 l=42n   $ 1:1 with the diode, so its noise is not multiplied
Nptc  vring  pgate  ptail  vdd   pmos_slvt nfin=896 l=42n   $ cascode, 4x wider than Npt for a small Vsg
Cpg   vdd    pgate  {2.1p*cscale}
Cpref vdd    pref   {2p*cscale}
Cring vring  vss    {200f*cscale}

* --------------------------------------------------------------------------
* Ring
* --------------------------------------------------------------------------
* Wide devices keep the ring near threshold at 0.30 to 0.36 V, so the node
* capacitance is mostly gate capacitance and tracks the devices, not cscale.

Nn1   n1     n3     vss    vss   nmos_lvt  nfin=256 l=42n   $ twice minimum length for flicker noise
Np1   n1     n3     vring  vring pmos_lvt  nfin=256 l=42n   $ twice minimum length for flicker noise
Nn2   n2     n1     vss    vss   nmos_lvt  nfin=256 l=42n   $ twice minimum length for flicker noise
Np2   n2     n1     vring  vring pmos_lvt  nfin=256 l=42n   $ twice minimum length for flicker noise
Nn3   n3     n2     vss    vss   nmos_lvt  nfin=256 l=42n   $ twice minimum length for flicker noise
Np3   n3     n2     vring  vring pmos_lvt  nfin=256 l=42n   $ twice minimum length for flicker noise

* --------------------------------------------------------------------------
* Capacitor band
* --------------------------------------------------------------------------
* A band bit at 0 connects its capacitor to vdd, so a higher code is faster.
* The capacitors fall as the band currents rise and hold Kvco flat over the
* codes, and Cbf stays on in every band. Rcb keeps a DC path on a
* switched-off bottom plate.

Cbf   n1     vss    {8f*cscale}
Cb0   n1     cbot0  {2f*cscale}
Cb1   n1     cbot1  {4f*cscale}
Cb2   n1     cbot2  {8f*cscale}
Cb3   n1     cbot3  {16f*cscale}
Nw0   cbot0  band0  vdd    vdd   pmos_lvt  nfin=8   l=21n   $ Ron x C under 10 ps
Nw1   cbot1  band1  vdd    vdd   pmos_lvt  nfin=16  l=21n   $ Ron x C under 10 ps
Nw2   cbot2  band2  vdd    vdd   pmos_lvt  nfin=32  l=21n   $ Ron x C under 10 ps
Nw3   cbot3  band3  vdd    vdd   pmos_lvt  nfin=64  l=21n   $ Ron x C under 10 ps
Rcb0  cbot0  vdd    {1meg*rscale}
Rcb1  cbot1  vdd    {1meg*rscale}
Rcb2  cbot2  vdd    {1meg*rscale}
Rcb3  cbot3  vdd    {1meg*rscale}

* --------------------------------------------------------------------------
* Level restore
* --------------------------------------------------------------------------
* n3 swings 0 to vring. Crs couples it into a self-biased inverter. The
* second inverter trips below the first one's bias point, so at DC out sits
* at vss instead of mid-rail, which keeps the operating point well defined.

Crs   n3     rin    {10f*cscale}
Nl1n  rout   rin    vss    vss   nmos_lvt  nfin=4   l=21n   $ gain stage at its trip point
Nl1p  rout   rin    vdd    vdd   pmos_lvt  nfin=4   l=21n   $ gain stage at its trip point
Rfb   rout   rin    {50k*rscale}
Nl2n  out    rout   vss    vss   nmos_lvt  nfin=6   l=21n   $ skewed low trip, drives 2 fF and buf
Nl2p  out    rout   vdd    vdd   pmos_lvt  nfin=3   l=21n   $ skewed low trip, drives 2 fF and buf

* --------------------------------------------------------------------------
* Wire load
* --------------------------------------------------------------------------

Cw1   pref   vss    {cwire*cscale}
Cw2   qref   vss    {cwire*cscale}
Cw3   dref   vss    {cwire*cscale}
Cw4   vref   vss    {cwire*cscale}
Cw5   start  vss    {cwire*cscale}
Cw6   ncas   vss    {cwire*cscale}
Cw7   nsum   vss    {cwire*cscale}
Cw8   dbit0  vss    {cwire*cscale}
Cw9   dbit1  vss    {cwire*cscale}
Cw10  dbit2  vss    {cwire*cscale}
Cw11  dbit3  vss    {cwire*cscale}
Cw12  pgate  vss    {cwire*cscale}
Cw13  vsrc   vss    {cwire*cscale}
Cw14  ptail  vss    {cwire*cscale}
Cw15  vring  vss    {cwire*cscale}
Cw16  n1     vss    {cwire*cscale}
Cw17  n2     vss    {cwire*cscale}
Cw18  n3     vss    {cwire*cscale}
Cw19  cbot0  vss    {cwire*cscale}
Cw20  cbot1  vss    {cwire*cscale}
Cw21  cbot2  vss    {cwire*cscale}
Cw22  cbot3  vss    {cwire*cscale}
Cw23  rin    vss    {cwire*cscale}
Cw24  rout   vss    {cwire*cscale}
Cw25  out    vss    {cwire*cscale}
Cw26  vbias  vss    {cwire*cscale}
Cw27  cbit0  vss    {cwire*cscale}
Cw28  cbit1  vss    {cwire*cscale}
Cw29  cbit2  vss    {cwire*cscale}
Cw30  cbit3  vss    {cwire*cscale}
Cw31  ndum   vss    {cwire*cscale}

.ends vco
