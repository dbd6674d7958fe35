* --------------------------------------------------------------------------
* preset_model.sp  Preset of known level, resistance and release step
* --------------------------------------------------------------------------
* Ideal sources and switches stand in for the preset and the blocks around
* it, so the preset bench and fit deck must find the values set here. The
* filter is spice/lf.sp itself.

.param level       = 0.30
.param rpreset     = 5k
.param share       = 0.01
.param release     = 1
.param delay       = 10p
.param ramp        = 0
.param ron_load    = 35k
.param roff_load   = 70k

* --------------------------------------------------------------------------
* Loads
* --------------------------------------------------------------------------

.subckt bias vdd vss iref icp ioff idac isen
Riref iref  vss   10k
Ricp  icp   vss   1g
Rioff ioff  vss   1g
Ridac idac  vss   1g
Risen isen  vss   10k
.ends bias

.subckt cp vdd vss up dn win icp ioff vctrl
Rwin  win   vss   1g
.ends cp

.subckt dac vdd vss win th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12
+ th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27
+ th28 th29 th30 bn0 bn1 bn2 gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
+ idac vctrl
Rwin  win   vss   1g
.ends dac

* The sensor's coupling capacitors onto a held node
.subckt sensor vdd vss vctrl v1 chop smp isen hold bit
Ccv1  v1    sense 150f
Ccvc  vctrl sense 10f
Rsen  sense vss   1k
Rbit  bit   vss   1meg
.ends sensor

* --------------------------------------------------------------------------
* Preset
* --------------------------------------------------------------------------
* The level reaches v1 through rpreset while pre is high. Capacitors of the
* same share of C1 and C2 from a copy of pre step both nodes alike when pre
* falls, by -release * vdd * share / (1 + share) less the loads' part. A
* matched line delays the window by delay.

.subckt preset vdd vss iref pre win wsink vctrl v1
.model closed sw vt={vdd/2} vh=0.01 ron=1 roff=1e12

Vlev  lev   vss   {level}
Slev  lev   sw1   pre   vss  closed
Rlev  sw1   v1    {rpreset}
Bramp vss   v1    I = {ramp} * v(pre) / {vdd}

Ecopy copy  vss   pre   vss  {release}
Cq1   copy  v1    {share*16.5p*cscale}
Cq2   copy  vctrl {share*1.1p*cscale}

Sload vdd   ld    pre   vss  closed
Rload ld    vss   {ron_load}
Roff  vdd   vss   {roff_load}

Ewin  wa    vss   win   vss  2
Rsrc  wa    wb    50
Tline wb    vss   wc    vss  Z0=50 TD={delay}
Rend  wc    vss   50
Bgate wsink vss   V = v(wc) * (1 - v(pre) / {vdd})
.ends preset
