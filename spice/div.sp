* --------------------------------------------------------------------------
* div.sp           TSPC 2/3-chain divider with timing taps
* --------------------------------------------------------------------------

.subckt div vdd vss clk m0 m1 m2 m3 div win smp

* Dynamic nodes leave no DC solution, so decks start the transient with uic.
* Ticks below count clk periods from E, the rising edge of win.

* Cell i reads its bit at one clock edge between tick 15 and tick 22, always
* before the next E, so the value set after E(k-1) governs the cycle that
* ends at E(k). The bits need no register. They must settle by tick 15 and
* hold until the next E.
*
* The o and mo outputs are true and never hold high through a clock edge,
* where a TSPC output would glitch, so they need no keeper.

* --------------------------------------------------------------------------
* Cell 1, clocked by clk at the VCO rate
* --------------------------------------------------------------------------
* The bit sits beside x and mo below it, so a rising mo cannot pull
* charge onto a low x while the clock is high.
*
* Toggle flop, swallows a period if mo1 and m0
Nt1clk     t1x     clk     t1u     vdd  pmos_lvt nfin=1 l=21n   $ minimum, beside x so x shares no charge
Nt1po      t1u     o1      t1s     vdd  pmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Nt1pm      t1s     mo1     vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Nt1pb      t1s     m0      vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Nt1no      t1x     o1      vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Nt1nb      t1x     m0      t1r     vss  nmos_lvt nfin=1 l=21n   $ minimum, static bit beside x
Nt1nm      t1r     mo1     vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Nt1pre     t1y     clk     vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, precharge has a whole low phase
Nt1nx      t1y     t1x     t1w     vss  nmos_lvt nfin=2 l=21n   $ two fins, y falls early in the high phase
Nt1nclk    t1w     clk     vss     vss  nmos_lvt nfin=2 l=21n   $ two fins, y falls early in the high phase
Nt1po3     o1      t1y     vdd     vdd  pmos_lvt nfin=2 l=21n   $ two fins, sharp o1 edge clocks cell 2
Nt1nclk3   o1      clk     t1v     vss  nmos_lvt nfin=2 l=21n   $ two fins, sharp o1 edge clocks cell 2
Nt1ny3     t1v     t1y     vss     vss  nmos_lvt nfin=2 l=21n   $ two fins, sharp o1 edge clocks cell 2
Nt1ip      ob1     o1      vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, one flop input
Nt1in      ob1     o1      vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, one flop input

* mo2 enters the dynamic stage. It changes only just after an edge
* at which o1 was low, when x is low and y cannot discharge.
*
* End-of-cycle flop, o1 AND mo2
Ne1clk     e1x     clk     e1u     vdd  pmos_lvt nfin=1 l=21n   $ minimum, beside x so x shares no charge
Ne1pb      e1u     ob1     vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Ne1nb      e1x     ob1     vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Ne1pre     e1y     clk     vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, precharge has a whole low phase
Ne1nx      e1y     e1x     e1q     vss  nmos_lvt nfin=1 l=21n   $ minimum, on top so y keeps its charge
Ne1nm      e1q     mo2     e1w     vss  nmos_lvt nfin=1 l=21n   $ minimum, mo2 is stable at the edge
Ne1nclk    e1w     clk     vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, mo1 switches twice a cycle
Ne1pm3     mo1     e1y     vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, mo1 switches twice a cycle
Ne1nclk3   mo1     clk     e1v     vss  nmos_lvt nfin=1 l=21n   $ minimum, mo1 switches twice a cycle
Ne1ny3     e1v     e1y     vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, mo1 switches twice a cycle

* --------------------------------------------------------------------------
* Cell 2, clocked by o1
* --------------------------------------------------------------------------
* Toggle flop, swallows a period if mo2 and m1
Nt2clk     t2x     o1      t2u     vdd  pmos_lvt nfin=1 l=21n   $ minimum, beside x so x shares no charge
Nt2po      t2u     o2      t2s     vdd  pmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Nt2pm      t2s     mo2     vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Nt2pb      t2s     m1      vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Nt2no      t2x     o2      vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Nt2nb      t2x     m1      t2r     vss  nmos_lvt nfin=1 l=21n   $ minimum, static bit beside x
Nt2nm      t2r     mo2     vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Nt2pre     t2y     o1      vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, precharge has a whole low phase
Nt2nx      t2y     t2x     t2w     vss  nmos_lvt nfin=2 l=21n   $ two fins, y falls early in the high phase
Nt2nclk    t2w     o1      vss     vss  nmos_lvt nfin=2 l=21n   $ two fins, y falls early in the high phase
Nt2po3     o2      t2y     vdd     vdd  pmos_lvt nfin=2 l=21n   $ two fins, sharp o2 edge clocks cell 3
Nt2nclk3   o2      o1      t2v     vss  nmos_lvt nfin=2 l=21n   $ two fins, sharp o2 edge clocks cell 3
Nt2ny3     t2v     t2y     vss     vss  nmos_lvt nfin=2 l=21n   $ two fins, sharp o2 edge clocks cell 3
Nt2ip      ob2     o2      vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, one flop input
Nt2in      ob2     o2      vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, one flop input

* End-of-cycle flop, o2 AND mo3
Ne2clk     e2x     o1      e2u     vdd  pmos_lvt nfin=1 l=21n   $ minimum, beside x so x shares no charge
Ne2pb      e2u     ob2     vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Ne2nb      e2x     ob2     vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Ne2pre     e2y     o1      vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, precharge has a whole low phase
Ne2nx      e2y     e2x     e2q     vss  nmos_lvt nfin=1 l=21n   $ minimum, on top so y keeps its charge
Ne2nm      e2q     mo3     e2w     vss  nmos_lvt nfin=1 l=21n   $ minimum, mo3 is stable at the edge
Ne2nclk    e2w     o1      vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, mo2 switches twice a cycle
Ne2pm3     mo2     e2y     vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, mo2 switches twice a cycle
Ne2nclk3   mo2     o1      e2v     vss  nmos_lvt nfin=1 l=21n   $ minimum, mo2 switches twice a cycle
Ne2ny3     e2v     e2y     vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, mo2 switches twice a cycle

* --------------------------------------------------------------------------
* Cell 3, clocked by o2
* --------------------------------------------------------------------------
* Toggle flop, swallows a period if mo3 and m2
Nt3clk     t3x     o2      t3u     vdd  pmos_lvt nfin=1 l=21n   $ minimum, beside x so x shares no charge
Nt3po      t3u     o3      t3s     vdd  pmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Nt3pm      t3s     mo3     vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Nt3pb      t3s     m2      vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Nt3no      t3x     o3      vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Nt3nb      t3x     m2      t3r     vss  nmos_lvt nfin=1 l=21n   $ minimum, static bit beside x
Nt3nm      t3r     mo3     vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Nt3pre     t3y     o2      vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, precharge has a whole low phase
Nt3nx      t3y     t3x     t3w     vss  nmos_lvt nfin=2 l=21n   $ two fins, y falls early in the high phase
Nt3nclk    t3w     o2      vss     vss  nmos_lvt nfin=2 l=21n   $ two fins, y falls early in the high phase
Nt3po3     o3      t3y     vdd     vdd  pmos_lvt nfin=2 l=21n   $ two fins, sharp o3 edge clocks cell 4
Nt3nclk3   o3      o2      t3v     vss  nmos_lvt nfin=2 l=21n   $ two fins, sharp o3 edge clocks cell 4
Nt3ny3     t3v     t3y     vss     vss  nmos_lvt nfin=2 l=21n   $ two fins, sharp o3 edge clocks cell 4
Nt3ip      ob3     o3      vdd     vdd  pmos_lvt nfin=2 l=21n   $ two fins, ob3 feeds both tap masters
Nt3in      ob3     o3      vss     vss  nmos_lvt nfin=2 l=21n   $ two fins, ob3 feeds both tap masters

* End-of-cycle flop, o3 AND mo4
Ne3clk     e3x     o2      e3u     vdd  pmos_lvt nfin=1 l=21n   $ minimum, beside x so x shares no charge
Ne3pb      e3u     ob3     vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Ne3nb      e3x     ob3     vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Ne3pre     e3y     o2      vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, precharge has a whole low phase
Ne3nx      e3y     e3x     e3q     vss  nmos_lvt nfin=1 l=21n   $ minimum, on top so y keeps its charge
Ne3nm      e3q     mo4     e3w     vss  nmos_lvt nfin=1 l=21n   $ minimum, mo4 is stable at the edge
Ne3nclk    e3w     o2      vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, mo3 switches twice a cycle
Ne3pm3     mo3     e3y     vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, mo3 switches twice a cycle
Ne3nclk3   mo3     o2      e3v     vss  nmos_lvt nfin=1 l=21n   $ minimum, mo3 switches twice a cycle
Ne3ny3     e3v     e3y     vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, mo3 switches twice a cycle

* --------------------------------------------------------------------------
* Cell 4, clocked by o3
* --------------------------------------------------------------------------
* Toggle flop, swallows a period if mo4 and m3
Nt4clk     t4x     o3      t4u     vdd  pmos_lvt nfin=1 l=21n   $ minimum, beside x so x shares no charge
Nt4po      t4u     o4      t4s     vdd  pmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Nt4pm      t4s     mo4     vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Nt4pb      t4s     m3      vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Nt4no      t4x     o4      vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Nt4nb      t4x     m3      t4r     vss  nmos_lvt nfin=1 l=21n   $ minimum, static bit beside x
Nt4nm      t4r     mo4     vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Nt4pre     t4y     o3      vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, precharge has a whole low phase
Nt4nx      t4y     t4x     t4w     vss  nmos_lvt nfin=2 l=21n   $ two fins, t4y reaches the window tap early
Nt4nclk    t4w     o3      vss     vss  nmos_lvt nfin=2 l=21n   $ two fins, t4y reaches the window tap early
Nt4po3     o4      t4y     vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, o4 loads only its own cell
Nt4nclk3   o4      o3      t4v     vss  nmos_lvt nfin=1 l=21n   $ minimum, o4 loads only its own cell
Nt4ny3     t4v     t4y     vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, o4 loads only its own cell
Nt4ip      ob4     o4      vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, one flop input
Nt4in      ob4     o4      vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, one flop input

* End-of-cycle flop, o4 delayed, no modulus input
Ne4clk     e4x     o3      e4u     vdd  pmos_lvt nfin=1 l=21n   $ minimum, beside x so x shares no charge
Ne4pb      e4u     ob4     vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Ne4nb      e4x     ob4     vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, x settles within a low phase
Ne4pre     e4y     o3      vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, precharge has a whole low phase
Ne4nx      e4y     e4x     e4w     vss  nmos_lvt nfin=2 l=21n   $ two fins, e4y reaches the sample tap early
Ne4nclk    e4w     o3      vss     vss  nmos_lvt nfin=2 l=21n   $ two fins, e4y reaches the sample tap early
Ne4pm3     mo4     e4y     vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, mo4 switches twice a cycle
Ne4nclk3   mo4     o3      e4v     vss  nmos_lvt nfin=1 l=21n   $ minimum, mo4 switches twice a cycle
Ne4ny3     e4v     e4y     vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, mo4 switches twice a cycle

* --------------------------------------------------------------------------
* Tap clocks
* --------------------------------------------------------------------------
* clkb comes from an inverter and clkt through an always-on pass gate, so
* the two arrive within 2 ps and both edges of a tap leave together.
Nkinvp     clkb    clk     vdd     vdd  pmos_lvt nfin=3 l=21n   $ three fins, edge matched to the pass gate
Nkinvn     clkb    clk     vss     vss  nmos_lvt nfin=3 l=21n   $ three fins, edge matched to the pass gate
Nkpassn    clkt    vdd     clk     vss  nmos_lvt nfin=1 l=21n   $ minimum, delay matched to the clkb inverter
Nkpassp    clkt    vss     clk     vdd  pmos_lvt nfin=1 l=21n   $ minimum, delay matched to the clkb inverter

* --------------------------------------------------------------------------
* Window tap, ticks 0 to 4
* --------------------------------------------------------------------------
* From tick -1 to tick 14 the chain runs through one fixed sequence of
* states, whatever the modulus. The window and sample taps decode that
* stretch, o3 high with o4 high and then o3 high with mo4 high, and clk
* retimes them. The masters read t4y and e4y, one stage ahead of o4 and
* mo4. While o3 is high these equal the next o4 and mo4 inverted, and
* while o3 is low they are precharged high, when ob3 already holds the
* NOR low.
*
* Master, transparent while clk is low, winm = ob3 NOR t4y
Nwinmclk   winm    clkt    winu    vdd  pmos_lvt nfin=3 l=21n   $ three fins, series pull-up meets setup at 9 GHz ss
Nwinmp0    winu    ob3     wink    vdd  pmos_lvt nfin=3 l=21n   $ three fins, series pull-up meets setup at 9 GHz ss
Nwinmp1    wink    t4y     vdd     vdd  pmos_lvt nfin=3 l=21n   $ three fins, series pull-up meets setup at 9 GHz ss
Nwinmclkb  winm    clkb    winr    vss  nmos_lvt nfin=1 l=21n   $ minimum, pull-down is not critical
Nwinmn0    winr    ob3     vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, pull-down is not critical
Nwinmn1    winr    t4y     vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, pull-down is not critical
* Slave, transparent while clk is high
Nwinsclkb  winb    clkb    winh    vdd  pmos_lvt nfin=1 l=21n   $ minimum, matched with the driver for exact width
Nwinsp     winh    winm    vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, matched with the driver for exact width
Nwinsclk   winb    clkt    wing    vss  nmos_lvt nfin=1 l=21n   $ minimum, matched with the driver for exact width
Nwinsn     wing    winm    vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, matched with the driver for exact width

* --------------------------------------------------------------------------
* Sample tap, ticks 8 to 12
* --------------------------------------------------------------------------
* Master, transparent while clk is low, smpm = ob3 NOR e4y
Nsmpmclk   smpm    clkt    smpu    vdd  pmos_lvt nfin=3 l=21n   $ three fins, series pull-up meets setup at 9 GHz ss
Nsmpmp0    smpu    ob3     smpk    vdd  pmos_lvt nfin=3 l=21n   $ three fins, series pull-up meets setup at 9 GHz ss
Nsmpmp1    smpk    e4y     vdd     vdd  pmos_lvt nfin=3 l=21n   $ three fins, series pull-up meets setup at 9 GHz ss
Nsmpmclkb  smpm    clkb    smpr    vss  nmos_lvt nfin=1 l=21n   $ minimum, pull-down is not critical
Nsmpmn0    smpr    ob3     vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, pull-down is not critical
Nsmpmn1    smpr    e4y     vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, pull-down is not critical
* Slave, transparent while clk is high
Nsmpsclkb  smpb    clkb    smph    vdd  pmos_lvt nfin=1 l=21n   $ minimum, matched with the driver for exact width
Nsmpsp     smph    smpm    vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, matched with the driver for exact width
Nsmpsclk   smpb    clkt    smpg    vss  nmos_lvt nfin=1 l=21n   $ minimum, matched with the driver for exact width
Nsmpsn     smpg    smpm    vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, matched with the driver for exact width

* --------------------------------------------------------------------------
* DIV retiming, first flop
* --------------------------------------------------------------------------
* Master, transparent while clk is low
Ndlmclk    dlm     clkt    dlu     vdd  pmos_lvt nfin=1 l=21n   $ minimum, winb settles early in the period
Ndlmp0     dlu     winb    vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, winb settles early in the period
Ndlmclkb   dlm     clkb    dlr     vss  nmos_lvt nfin=1 l=21n   $ minimum, winb settles early in the period
Ndlmn0     dlr     winb    vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, winb settles early in the period
* Slave, transparent while clk is high
Ndlsclkb   winbd   clkb    dlh     vdd  pmos_lvt nfin=1 l=21n   $ minimum, matched with the driver for exact width
Ndlsp      dlh     dlm     vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, matched with the driver for exact width
Ndlsclk    winbd   clkt    dlg     vss  nmos_lvt nfin=1 l=21n   $ minimum, matched with the driver for exact width
Ndlsn      dlg     dlm     vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, matched with the driver for exact width

* --------------------------------------------------------------------------
* DIV retiming, second flop, tick 2
* --------------------------------------------------------------------------
* Master, transparent while clk is low
Ndvmclk    dvm     clkt    dvu     vdd  pmos_lvt nfin=1 l=21n   $ minimum, winbd settles early in the period
Ndvmp0     dvu     winbd   vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, winbd settles early in the period
Ndvmclkb   dvm     clkb    dvr     vss  nmos_lvt nfin=1 l=21n   $ minimum, winbd settles early in the period
Ndvmn0     dvr     winbd   vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, winbd settles early in the period
* Slave, transparent while clk is high
Ndvsclkb   divb    clkb    dvh     vdd  pmos_lvt nfin=1 l=21n   $ minimum, matched with the driver for exact width
Ndvsp      dvh     dvm     vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, matched with the driver for exact width
Ndvsclk    divb    clkt    dvg     vss  nmos_lvt nfin=1 l=21n   $ minimum, matched with the driver for exact width
Ndvsn      dvg     dvm     vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, matched with the driver for exact width

* --------------------------------------------------------------------------
* Output drivers
* --------------------------------------------------------------------------
* div and smp are padded to the 5 fF that win drives, so all three taps
* switch with one delay.
Nwinp      win     winb    vdd     vdd  pmos_lvt nfin=4 l=21n   $ four fins into 5 fF, rise matched to fall
Nwinn      win     winb    vss     vss  nmos_lvt nfin=4 l=21n   $ four fins into 5 fF, rise matched to fall
Nsmpp      smp     smpb    vdd     vdd  pmos_lvt nfin=4 l=21n   $ four fins into 5 fF, rise matched to fall
Nsmpn      smp     smpb    vss     vss  nmos_lvt nfin=4 l=21n   $ four fins into 5 fF, rise matched to fall
Ndivp      div     divb    vdd     vdd  pmos_lvt nfin=4 l=21n   $ four fins into 5 fF, rise matched to fall
Ndivn      div     divb    vss     vss  nmos_lvt nfin=4 l=21n   $ four fins into 5 fF, rise matched to fall
Csmppad   smp      vss  {2.5f*cscale}
Cdivpad   div      vss  {4.8f*cscale}

* --------------------------------------------------------------------------
* Wire load
* --------------------------------------------------------------------------
Ct1x      t1x      vss  {cwire*cscale}
Ct1u      t1u      vss  {cwire*cscale}
Ct1s      t1s      vss  {cwire*cscale}
Ct1r      t1r      vss  {cwire*cscale}
Ct1y      t1y      vss  {cwire*cscale}
Ct1w      t1w      vss  {cwire*cscale}
Ct1v      t1v      vss  {cwire*cscale}
Co1       o1       vss  {cwire*cscale}
Cob1      ob1      vss  {cwire*cscale}
Ce1x      e1x      vss  {cwire*cscale}
Ce1u      e1u      vss  {cwire*cscale}
Ce1y      e1y      vss  {cwire*cscale}
Ce1w      e1w      vss  {cwire*cscale}
Ce1v      e1v      vss  {cwire*cscale}
Cmo1      mo1      vss  {cwire*cscale}
Ce1q      e1q      vss  {cwire*cscale}
Ct2x      t2x      vss  {cwire*cscale}
Ct2u      t2u      vss  {cwire*cscale}
Ct2s      t2s      vss  {cwire*cscale}
Ct2r      t2r      vss  {cwire*cscale}
Ct2y      t2y      vss  {cwire*cscale}
Ct2w      t2w      vss  {cwire*cscale}
Ct2v      t2v      vss  {cwire*cscale}
Co2       o2       vss  {cwire*cscale}
Cob2      ob2      vss  {cwire*cscale}
Ce2x      e2x      vss  {cwire*cscale}
Ce2u      e2u      vss  {cwire*cscale}
Ce2y      e2y      vss  {cwire*cscale}
Ce2w      e2w      vss  {cwire*cscale}
Ce2v      e2v      vss  {cwire*cscale}
Cmo2      mo2      vss  {cwire*cscale}
Ce2q      e2q      vss  {cwire*cscale}
Ct3x      t3x      vss  {cwire*cscale}
Ct3u      t3u      vss  {cwire*cscale}
Ct3s      t3s      vss  {cwire*cscale}
Ct3r      t3r      vss  {cwire*cscale}
Ct3y      t3y      vss  {cwire*cscale}
Ct3w      t3w      vss  {cwire*cscale}
Ct3v      t3v      vss  {cwire*cscale}
Co3       o3       vss  {cwire*cscale}
Cob3      ob3      vss  {cwire*cscale}
Ce3x      e3x      vss  {cwire*cscale}
Ce3u      e3u      vss  {cwire*cscale}
Ce3y      e3y      vss  {cwire*cscale}
Ce3w      e3w      vss  {cwire*cscale}
Ce3v      e3v      vss  {cwire*cscale}
Cmo3      mo3      vss  {cwire*cscale}
Ce3q      e3q      vss  {cwire*cscale}
Ct4x      t4x      vss  {cwire*cscale}
Ct4u      t4u      vss  {cwire*cscale}
Ct4s      t4s      vss  {cwire*cscale}
Ct4r      t4r      vss  {cwire*cscale}
Ct4y      t4y      vss  {cwire*cscale}
Ct4w      t4w      vss  {cwire*cscale}
Ct4v      t4v      vss  {cwire*cscale}
Co4       o4       vss  {cwire*cscale}
Cob4      ob4      vss  {cwire*cscale}
Ce4x      e4x      vss  {cwire*cscale}
Ce4u      e4u      vss  {cwire*cscale}
Ce4y      e4y      vss  {cwire*cscale}
Ce4w      e4w      vss  {cwire*cscale}
Ce4v      e4v      vss  {cwire*cscale}
Cmo4      mo4      vss  {cwire*cscale}
Cclkb     clkb     vss  {cwire*cscale}
Cclkt     clkt     vss  {cwire*cscale}
Cwinm     winm     vss  {cwire*cscale}
Cwinu     winu     vss  {cwire*cscale}
Cwinr     winr     vss  {cwire*cscale}
Cwinh     winh     vss  {cwire*cscale}
Cwing     wing     vss  {cwire*cscale}
Cwinb     winb     vss  {cwire*cscale}
Cwink     wink     vss  {cwire*cscale}
Csmpm     smpm     vss  {cwire*cscale}
Csmpu     smpu     vss  {cwire*cscale}
Csmpr     smpr     vss  {cwire*cscale}
Csmph     smph     vss  {cwire*cscale}
Csmpg     smpg     vss  {cwire*cscale}
Csmpb     smpb     vss  {cwire*cscale}
Csmpk     smpk     vss  {cwire*cscale}
Cdlm      dlm      vss  {cwire*cscale}
Cdlu      dlu      vss  {cwire*cscale}
Cdlr      dlr      vss  {cwire*cscale}
Cdlh      dlh      vss  {cwire*cscale}
Cdlg      dlg      vss  {cwire*cscale}
Cwinbd    winbd    vss  {cwire*cscale}
Cdvm      dvm      vss  {cwire*cscale}
Cdvu      dvu      vss  {cwire*cscale}
Cdvr      dvr      vss  {cwire*cscale}
Cdvh      dvh      vss  {cwire*cscale}
Cdvg      dvg      vss  {cwire*cscale}
Cdivb     divb     vss  {cwire*cscale}
Cwin      win      vss  {cwire*cscale}
Csmp      smp      vss  {cwire*cscale}
Cdiv      div      vss  {cwire*cscale}

.ends div
