* --------------------------------------------------------------------------
* sensor_model.sp  Sensor of known keys for the sensor fit test
* --------------------------------------------------------------------------
* Ideal switches, holds and sources build the loop model's sensor, so the
* fit deck must find the keys set here. The nodes and capacitors that the
* deck reads carry the names of spice/sensor.sp.

.param share_v1        = 0.9
.param share_vctrl     = {1 - share_v1}
.param follower_gain   = 0.8
.param integrator_gain = 0.25
.param feedback_step   = 0.6m
.param offset_ahead    = 60u
.param offset_after    = -40u

* --------------------------------------------------------------------------
* Bias stand-in
* --------------------------------------------------------------------------

.subckt bias vdd vss iref icp ioff idac isen
Riref iref   vss    10k
Ricp  icp    vss    1g
Rioff ioff   vss    1g
Ridac idac   vss    1g
Risen isen   vss    10k
.ends bias

* --------------------------------------------------------------------------
* Sensor
* --------------------------------------------------------------------------

.subckt sensor vdd vss vctrl v1 chop smp isen hold bit

* Follower on the total charge
Bsmb  smpb   vss    V = v(vdd) - v(smp)
Bfol  follow vss    V = {follower_gain}*({share_v1}*v(v1) + {share_vctrl}*v(vctrl))

* This sample and the one before
* held takes the follower while smp is high, and last takes held while it
* is low, so last is the previous sample all through the next one.
Sfol  follow held   smp    vss  track
Chld  held   vss    1p
Rhld  held   follow 1g
Ehld  heldb  vss    held   vss  1
Slst  heldb  last   smpb   vss  track
Clst  last   vss    1p
Rlst  last   heldb  1g

* Integrator, one step a sample
* sum takes state plus this sample's input while smp is high, and state
* takes sum while it is low.
Bin   input  vss    V = (v(chop) > v(vdd)/2 ? 1 : -1)*({integrator_gain}*(v(follow) - v(last)) + {offset_ahead})
+                     + {offset_after} - {feedback_step}*(v(decision) > v(vdd)/2 ? 1 : -1)
Bnxt  next   vss    V = v(stateb) + v(input)
Ssum  next   sum    smp    vss  track
Csum  sum    vss    1p
Rsum  sum    vss    1g
Esum  sumb   vss    sum    vss  1
Sst   sumb   state  smpb   vss  track
Cst   state  vss    1p
Rst   state  vss    1g
Est   stateb vss    state  vss  1

* Decision
* The master follows the comparator while smp is low and drives bit, and
* the slave carries it into the next sample's feedback. A transparent
* latch would close a loop with no operating point.
Bcmp  cmp    vss    V = v(sumb) > 0 ? v(vdd) : 0
Smst  cmp    master smpb   vss  track
Cmst  master vss    1p
Rmst  master vss    1g
Emst  masterb vss   master vss  1
Sslv  masterb decision smp vss  track
Cdec  decision vss  1p
Rdec  decision vss  1g
Rbit  masterb bit   1k

* Nodes that the deck reads or presets
Bia   ia     vss    V = 0.378 + v(stateb)/2
Bib   ib     vss    V = 0.378 - v(stateb)/2
Ria   ia     inta   1k
Rib   ib     intb   1k
Rvg   vg     vss    1meg
Rvo   vo     vss    1meg
Rcp   cmpp   vss    1meg
Rcn   cmpn   vss    1meg
Rbb   bitb   vss    1meg

* Sampling network for the noise run
* 10 kOhm into 30 fF leaves kT/C on the plate with a 0.3 ns time constant,
* so two samples 4 ns apart carry 2 kT/C.
Csmp  follow plate  {30f*cscale}
Rpl   plate  vss    10k
Cfap  fba    vss    {0.11f*cscale}
Cfan  fba    vss    {0.11f*cscale}
Cw21  fba    vss    {cwire*cscale}
Rfba  fba    vss    1meg

.model track sw vt=0.35 vh=0 ron=1 roff=1e12

.ends sensor
