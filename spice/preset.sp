* --------------------------------------------------------------------------
* preset.sp        Filter preset and sink enable for band search
* --------------------------------------------------------------------------

.subckt preset vdd vss iref pre win wsink vctrl v1

* --------------------------------------------------------------------------
* Enable buffer
* --------------------------------------------------------------------------
* pren follows preb by one inverter delay, a few ps, so the two halves of
* each pass gate turn off together and their opposite charges cancel at
* release.

Nebp  preb  pre   vdd   vdd  pmos_lvt nfin=2 l=21n     $ 29 fins of PMOS gate, edges of a few ps
Nebn  preb  pre   vss   vss  nmos_lvt nfin=2 l=21n     $ 29 fins of PMOS gate, edges of a few ps
Nenp  pren  preb  vdd   vdd  pmos_lvt nfin=2 l=21n     $ 25 fins of NMOS gate, edges of a few ps
Nenn  pren  preb  vss   vss  nmos_lvt nfin=2 l=21n     $ 25 fins of NMOS gate, edges of a few ps

* --------------------------------------------------------------------------
* Level network
* --------------------------------------------------------------------------
* The level sits near 0.311 V, the middle of the range of mean vctrl that
* keeps the ripple's peaks inside 0.20 to 0.45 V, where band search leaves
* the most room over temperature. A plain ratio of vdd would put the fast
* corner 35 mV above the slow one, so a copy of the 20 uA reference is
* sourced into the tap as well. The 84 mV it adds across the divider's
* 4.2 kOhm follows R, which runs opposite to vdd at the corners, and
* neither part moves with temperature. The network and the copy are cut
* while pre is low, so the tap floats behind off devices and nothing leaks
* from the filter.

Ndvp  top   preb  vdd   vdd  pmos_lvt nfin=16 l=21n    $ 2 % of the divider's resistance
Rdvt  top   tap   {12.92k*rscale}                       $ with Rdvb, 0.325 of vdd and 4.2 kOhm at the tap
Rdvb  tap   bot   {6.22k*rscale}                        $ with Rdvt, 0.325 of vdd and 4.2 kOhm at the tap
Ndvn  bot   pren  vss   vss  nmos_lvt nfin=16 l=21n    $ 2 % of the divider's resistance

Nmrn  msw   iref  smr   vss  nmos_lvt nfin=8 l=42n     $ 20 uA, four of the reference's instances
Rmrn  smr   vss   {6k*rscale}                           $ 120 mV of degeneration, as in bias
Nmsw  mpd   pren  msw   vss  nmos_lvt nfin=4 l=21n     $ cuts the copy while pre is low
Nmpd  mpd   mpd   smp   vdd  pmos_lvt nfin=8 l=42n     $ 20 uA diode, as in bias
Rmpd  vdd   smp   {2k*rscale}                           $ 40 mV of degeneration, as in bias
Nmpo  tap   mpd   smo   vdd  pmos_lvt nfin=8 l=42n     $ 20 uA into the tap, matched to Nmpd
Rmpo  vdd   smo   {2k*rscale}                           $ 40 mV of degeneration, as in bias

* --------------------------------------------------------------------------
* Pass gates to the filter
* --------------------------------------------------------------------------
* C1 takes almost all the charge, so v1 gets the wide gate and vctrl a
* minimum one. The filter resistor then carries no current at the end of
* the preset, and v1 and vctrl settle to the same level.

Npvn  v1    pren  tap   vss  nmos_slvt nfin=8 l=21n    $ low Vt, about 1 kOhm with Npvp at mid-rail at ss
Npvp  v1    preb  tap   vdd  pmos_slvt nfin=8 l=21n    $ low Vt, about 1 kOhm with Npvn at mid-rail at ss
Npcn  vctrl pren  tap   vss  nmos_slvt nfin=1 l=21n    $ minimum, injects into C2 alone
Npcp  vctrl preb  tap   vdd  pmos_slvt nfin=1 l=21n    $ minimum, injects into C2 alone

* --------------------------------------------------------------------------
* Sink window gate
* --------------------------------------------------------------------------
* wsink = win while pre is low and stays low while it is high, so the
* offset sink and the DAC draw no charge from the held filter. Both edges
* pass one inverter and one NOR, which keeps the window's width.

Nwip  winb  win   vdd   vdd  pmos_lvt nfin=1 l=21n     $ minimum load on the divider's window tap
Nwin  winb  win   vss   vss  nmos_lvt nfin=1 l=21n     $ minimum load on the divider's window tap
Nwgp  wpu   pre   vdd   vdd  pmos_lvt nfin=4 l=21n     $ series pair, rise matched to Nwgn fall
Nwgq  wsink winb  wpu   vdd  pmos_lvt nfin=4 l=21n     $ series pair, rise matched to Nwgn fall
Nwgn  wsink winb  vss   vss  nmos_lvt nfin=3 l=21n     $ fall matched to the series pair, width within 2 ps
Nwgm  wsink pre   vss   vss  nmos_lvt nfin=1 l=21n     $ holds wsink low, not timed

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

Cw1   preb  vss   {cwire*cscale}
Cw2   pren  vss   {cwire*cscale}
Cw3   top   vss   {cwire*cscale}
Cw4   tap   vss   {cwire*cscale}
Cw5   bot   vss   {cwire*cscale}
Cw6   winb  vss   {cwire*cscale}
Cw7   wpu   vss   {cwire*cscale}
Cw8   wsink vss   {cwire*cscale}
Cw9   msw   vss   {cwire*cscale}
Cw10  mpd   vss   {cwire*cscale}
Cw11  smr   vss   {cwire*cscale}

.ends preset
