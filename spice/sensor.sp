* --------------------------------------------------------------------------
* sensor.sp        Chopped charge sensor with delta-sigma stage
* --------------------------------------------------------------------------

.subckt sensor vdd vss vctrl v1 chop smp isen hold bit

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------

* Reference diode, 5 uA from bias
* The capacitor holds the mirror's noise below 20 MHz, where the difference
* of two samples 4 ns apart cancels most of it. Left wideband, the bias
* noise mirrored into the follower and the tail was a third of the noise
* variance of a sample.
Ndio  isen    isen    vss     vss  nmos_lvt  nfin=2  l=21n $ 2.5 uA a fin is the mirror unit
Csen  isen    vss     {1p*cscale}

* Ladder for the follower gate, the cascodes and the integrator reference
Rlad1 vdd     vcasn   {286k*rscale}
Rlad2 vcasn   vref    {171k*rscale}
Rlad3 vref    vcasp   {286k*rscale}
Rlad4 vcasp   vss     {257k*rscale}
Ccasn vcasn   vss     {1p*cscale}
Cref  vref    vss     {1p*cscale}
Ccasp vcasp   vss     {1p*cscale}

* --------------------------------------------------------------------------
* Charge pick-off and follower
* --------------------------------------------------------------------------

* The gate sees C1 and C2 in their 15:1 ratio, so it reads the total charge
* whatever the resistor does between them. The 1 GOhm bias sets its level
* wherever vctrl settles, with a time constant of 0.16 ms.
Ccv1  v1      sense   {150f*cscale}
Ccvc  vctrl   sense   {10f*cscale}
Rsen  vcasn   sense   {1g*rscale}
Nfol  vdd     sense   follow  vss  nmos_lvt  nfin=4  l=21n $ 0.28 mS settles the window's step long before the sample
Nfsk  follow  isen    vss     vss  nmos_lvt  nfin=8  l=21n $ 19 uA follower current

* Hold switch
* While hold is high the gate is tied to vcasn, where the 1 GOhm bias would
* leave it after 0.16 ms. The pass gate's two halves inject opposite charge
* when it opens, and the release moves the gate by well under a millivolt.
Nhdn  sense   hold    vcasn   vss  nmos_lvt  nfin=1  l=21n $ minimum size, injection against 160 fF
Nhdp  sense   holdb   vcasn   vdd  pmos_lvt  nfin=1  l=21n $ passes 0.5 V where the NMOS alone is weak
Nhin  holdb   hold    vss     vss  nmos_lvt  nfin=1  l=21n $ hold inverter
Nhip  holdb   hold    vdd     vdd  pmos_lvt  nfin=1  l=21n $ hold inverter

* --------------------------------------------------------------------------
* Difference of consecutive samples
* --------------------------------------------------------------------------

* The plate floats while smp is low, so each transfer into the virtual
* ground carries only the follower's change since the last one. The two
* 1 GOhm resistors give the floating nodes an operating point against the
* devices' picoampere leakage, and leak with time constants of 30 us and
* more, far beyond a 4 ns sample.
Csmp  follow  plate   {30f*cscale}
Rpl   plate   vg      {1g*rscale}
Nsmp  plate   smp     vg      vss  nmos_slvt nfin=4  l=21n $ 5 kOhm settles the plate within the 4 TVCO transfer

* --------------------------------------------------------------------------
* Integrator amplifier, telescopic
* --------------------------------------------------------------------------

Ntail tail    isen    vss     vss  nmos_lvt  nfin=12 l=21n $ 26 uA for 0.2 mS input gm
Ninp  dinp    vref    tail    vss  nmos_slvt nfin=4  l=21n $ low threshold leaves the tail 0.12 V
Ninn  dinn    vg      tail    vss  nmos_slvt nfin=4  l=21n $ matches Ninp
Ncnp  mirror  vcasn   dinp    vss  nmos_slvt nfin=4  l=21n $ cascode, gain about 30
Ncnn  vo      vcasn   dinn    vss  nmos_slvt nfin=4  l=21n $ matches Ncnp
Ncpp  mirror  vcasp   pinp    vdd  pmos_lvt  nfin=3  l=21n $ cascode of the load
Ncpn  vo      vcasp   pinn    vdd  pmos_lvt  nfin=3  l=21n $ matches Ncpp
Nmpp  pinp    mirror  vdd     vdd  pmos_lvt  nfin=3  l=21n $ low-voltage cascode mirror, 0.15 V across
Nmpn  pinn    mirror  vdd     vdd  pmos_lvt  nfin=3  l=21n $ matches Nmpp

* --------------------------------------------------------------------------
* Integrating capacitor, turned over by chop
* --------------------------------------------------------------------------

* The comparator reads the capacitor itself, so turning it over negates the
* charge taken in, while the decision and the feedback keep one polarity.
Cint  inta    intb    {120f*cscale}
Rint  inta    intb    {1g*rscale}
Nfa1  inta    chopd   vg      vss  nmos_slvt nfin=4  l=21n $ 5 kOhm inside the integrator loop
Nfa2  intb    chopd   vo      vss  nmos_slvt nfin=4  l=21n $ matches Nfa1
Nfb1  inta    chopb   vo      vss  nmos_slvt nfin=4  l=21n $ matches Nfa1
Nfb2  intb    chopb   vg      vss  nmos_slvt nfin=4  l=21n $ matches Nfa1

* Both drivers fall fast and rise slowly, so each turn-over breaks before it
* makes, and the two directions mirror each other. An overlap or a lopsided
* pair of edges leaves a charge on the capacitor at every turn-over.
Nchn  chopn   chop    vss     vss  nmos_lvt  nfin=1  l=21n $ chop inverter
Nchp  chopn   chop    vdd     vdd  pmos_lvt  nfin=2  l=21n $ balanced edges
Nbfn  chopb   chop    vss     vss  nmos_lvt  nfin=2  l=21n $ fast fall
Nbfp  chopb   chop    vdd     vdd  pmos_lvt  nfin=1  l=84n $ slow rise, 25 ps later make
Ndfn  chopd   chopn   vss     vss  nmos_lvt  nfin=2  l=21n $ matches Nbfn
Ndfp  chopd   chopn   vdd     vdd  pmos_lvt  nfin=1  l=84n $ matches Nbfp

* --------------------------------------------------------------------------
* Feedback charge, one branch for each plate
* --------------------------------------------------------------------------

* A branch is reset to the amplifier output while smp is low, so it moves
* charge only when its plate sits on the virtual ground.
Cfap  cmpp_b  fba     {0.11f*cscale}
Cfan  cmpn    fba     {0.11f*cscale}
Cfbp  cmpp    fbb     {0.11f*cscale}
Cfbn  cmpn_b  fbb     {0.11f*cscale}
Nfar  fba     smpb    vo      vss  nmos_slvt nfin=1  l=21n $ minimum size for small injection
Nfac  fba     smp     inta    vss  nmos_slvt nfin=1  l=21n $ minimum size for small injection
Nfbr  fbb     smpb    vo      vss  nmos_slvt nfin=1  l=21n $ minimum size for small injection
Nfbc  fbb     smp     intb    vss  nmos_slvt nfin=1  l=21n $ minimum size for small injection

* --------------------------------------------------------------------------
* Clocked comparator, evaluates while smp is low
* --------------------------------------------------------------------------

Nsmn  smpb    smp     vss     vss  nmos_lvt  nfin=1  l=21n $ smp inverter, 0.1 fF on smp
Nsmq  smpb    smp     vdd     vdd  pmos_lvt  nfin=2  l=21n $ balanced edges
Nctl  ctail   smpb    vss     vss  nmos_lvt  nfin=2  l=21n $ comparator tail
Ncia  cmpa    inta    ctail   vss  nmos_slvt nfin=2  l=21n $ works at 0.38 V common mode
Ncib  cmpb    intb    ctail   vss  nmos_slvt nfin=2  l=21n $ matches Ncia
Ncla  cmpp    cmpn    cmpa    vss  nmos_lvt  nfin=1  l=21n $ regeneration
Nclb  cmpn    cmpp    cmpb    vss  nmos_lvt  nfin=1  l=21n $ matches Ncla
Ncpa  cmpp    cmpn    vdd     vdd  pmos_lvt  nfin=1  l=21n $ regeneration
Ncpb  cmpn    cmpp    vdd     vdd  pmos_lvt  nfin=1  l=21n $ matches Ncpa
Ncra  cmpp    smpb    vdd     vdd  pmos_lvt  nfin=1  l=21n $ precharge
Ncrb  cmpn    smpb    vdd     vdd  pmos_lvt  nfin=1  l=21n $ matches Ncra

* Buffered decisions, feedback drives
Nina  cmpp_b  cmpp    vss     vss  nmos_lvt  nfin=1  l=21n $ light load on the comparator
Nipa  cmpp_b  cmpp    vdd     vdd  pmos_lvt  nfin=1  l=21n $ light load on the comparator
Ninb  cmpn_b  cmpn    vss     vss  nmos_lvt  nfin=1  l=21n $ matches Nina
Nipb  cmpn_b  cmpn    vdd     vdd  pmos_lvt  nfin=1  l=21n $ matches Nipa

* --------------------------------------------------------------------------
* Output latch, set when plate A is above plate B
* --------------------------------------------------------------------------

* Driven from the buffers, so the latch state never loads the comparator and
* gives it no memory of the last decision.
Nlsa  bitb    cmpp_b  vss     vss  nmos_lvt  nfin=2  l=21n $ set, overpowers the keeper
Nlsb  bit     cmpn_b  vss     vss  nmos_lvt  nfin=2  l=21n $ reset, overpowers the keeper
Nlka  bit     bitb    vdd     vdd  pmos_lvt  nfin=1  l=42n $ weak keeper
Nlkb  bit     bitb    vss     vss  nmos_lvt  nfin=1  l=21n $ keeper
Nlkc  bitb    bit     vdd     vdd  pmos_lvt  nfin=1  l=42n $ weak keeper
Nlkd  bitb    bit     vss     vss  nmos_lvt  nfin=1  l=21n $ keeper

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

Cw1   isen    vss  {cwire*cscale}
Cw2   vcasn   vss  {cwire*cscale}
Cw3   vref    vss  {cwire*cscale}
Cw4   vcasp   vss  {cwire*cscale}
Cw5   sense   vss  {cwire*cscale}
Cw6   follow  vss  {cwire*cscale}
Cw7   plate   vss  {cwire*cscale}
Cw8   vg      vss  {cwire*cscale}
Cw9   tail    vss  {cwire*cscale}
Cw10  dinp    vss  {cwire*cscale}
Cw11  dinn    vss  {cwire*cscale}
Cw12  mirror  vss  {cwire*cscale}
Cw13  vo      vss  {cwire*cscale}
Cw14  pinp    vss  {cwire*cscale}
Cw15  pinn    vss  {cwire*cscale}
Cw16  inta    vss  {cwire*cscale}
Cw17  intb    vss  {cwire*cscale}
Cw18  chopn   vss  {cwire*cscale}
Cw19  chopb   vss  {cwire*cscale}
Cw20  chopd   vss  {cwire*cscale}
Cw21  fba     vss  {cwire*cscale}
Cw22  fbb     vss  {cwire*cscale}
Cw23  smpb    vss  {cwire*cscale}
Cw24  ctail   vss  {cwire*cscale}
Cw25  cmpa    vss  {cwire*cscale}
Cw26  cmpb    vss  {cwire*cscale}
Cw27  cmpp    vss  {cwire*cscale}
Cw28  cmpn    vss  {cwire*cscale}
Cw29  cmpp_b  vss  {cwire*cscale}
Cw30  cmpn_b  vss  {cwire*cscale}
Cw31  bit     vss  {cwire*cscale}
Cw32  bitb    vss  {cwire*cscale}
Cw33  holdb   vss  {cwire*cscale}

.ends sensor
