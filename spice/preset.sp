* --------------------------------------------------------------------------
* preset.sp        Filter preset and sink enable for band search
* --------------------------------------------------------------------------

.subckt preset vdd vss pre win wsink vctrl v1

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
* Level divider
* --------------------------------------------------------------------------
* The level is a ratio of resistors, so it holds against their spread and
* moves with vdd by 16 mV at either end of the supply range. The ratio is
* 0.468, 2.6 mV above the window's middle at 0.7 V, because the weaker
* PMOS enable and the leakage at ss pull the tap 4 mV lower still, and the
* errors at ss and ff then come out alike. The divider is cut at both ends
* while pre is low, so the tap floats behind two off devices and nothing
* leaks from the filter.

Ndvp  top   preb  vdd   vdd  pmos_lvt nfin=16 l=21n    $ 3 % of the upper resistor, as Ndvn below
Rdvt  top   tap   {7.5k*rscale}
Rdvb  tap   bot   {6.6k*rscale}
Ndvn  bot   pren  vss   vss  nmos_lvt nfin=16 l=21n    $ 3 % of the lower resistor, as Ndvp above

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

.ends preset
