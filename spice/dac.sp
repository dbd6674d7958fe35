* --------------------------------------------------------------------------
* dac.sp           Spur-cancellation current DAC with gain trim
* --------------------------------------------------------------------------

.subckt dac vdd vss win th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12
+ th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27
+ th28 th29 th30 bn0 bn1 bn2 gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
+ idac vctrl

* --------------------------------------------------------------------------
* Window switch
* --------------------------------------------------------------------------
* Every cell hangs off one rail that a transmission gate joins to vctrl for
* the window. The rail is grounded between windows, so each window starts
* from the same charge whatever the previous word was.

Nwi1  winb  win   vss   vss  nmos_lvt nfin=2 l=21n     $ 0.3 fF on win with Nwi2
Nwi2  winb  win   vdd   vdd  pmos_lvt nfin=3 l=21n     $ 0.3 fF on win with Nwi1
Nwi3  wbuf  winb  vss   vss  nmos_lvt nfin=6 l=21n     $ drives the 96-fin gate
Nwi4  wbuf  winb  vdd   vdd  pmos_lvt nfin=9 l=21n     $ drives the 96-fin gate
Nwn   vctrl wbuf  rail  vss  nmos_lvt nfin=96 l=21n    $ 12 mV at 120 uA, low end
Nwp   vctrl winb  rail  vdd  pmos_lvt nfin=96 l=21n    $ 20 mV at 120 uA, high end
Nwr   rail  winb  vss   vss  nmos_lvt nfin=1 l=21n     $ empties the rail between windows

* --------------------------------------------------------------------------
* Gain code
* --------------------------------------------------------------------------
* Bias sinks 20 uA out of idac. The cell bias diode takes 192 + code units of
* 312.5 nA, so code 128 gives 100 uA and a step is 0.3125 % of it. Every
* source runs at 312.5 nA a fin with 200 mV across its resistor, so the
* resistor ratios set the weights and a threshold offset moves a source
* seven times less than it would undegenerated. Low-threshold devices keep
* idac high enough for the bias mirror at the slow corner. The two upper
* bits are built of 32-unit instances, which shrinks the step error at the
* carries near mid-code where the loop settles.

Npa1  idac  idac  spa1  vdd  pmos_slvt nfin=32 l=21n   $ 10 uA, unit density
Npa2  idac  idac  spa2  vdd  pmos_slvt nfin=32 l=21n   $ 10 uA, unit density
Rpa1  vdd   spa1  {20k*rscale}
Rpa2  vdd   spa2  {20k*rscale}
Cpa   vdd   idac  {1p*cscale}

* Fixed 192 units
Npf1  nb    idac  spf1  vdd  pmos_slvt nfin=64 l=21n   $ 64 units
Npf2  nb    idac  spf2  vdd  pmos_slvt nfin=64 l=21n   $ 64 units
Npf3  nb    idac  spf3  vdd  pmos_slvt nfin=64 l=21n   $ 64 units
Rpf1  vdd   spf1  {10k*rscale}
Rpf2  vdd   spf2  {10k*rscale}
Rpf3  vdd   spf3  {10k*rscale}

* Binary-weighted units
Ng0   dg0   idac  sg0   vdd  pmos_slvt nfin=1  l=21n   $ 1 unit
Ng1   dg1   idac  sg1   vdd  pmos_slvt nfin=2  l=21n   $ 2 units
Ng2   dg2   idac  sg2   vdd  pmos_slvt nfin=4  l=21n   $ 4 units
Ng3   dg3   idac  sg3   vdd  pmos_slvt nfin=8  l=21n   $ 8 units
Ng4   dg4   idac  sg4   vdd  pmos_slvt nfin=16 l=21n   $ 16 units
Ng5   dg5   idac  sg5   vdd  pmos_slvt nfin=32 l=21n   $ 32 units
Ng6a  dg6   idac  sg6a  vdd  pmos_slvt nfin=32 l=21n   $ 32 units, one of 2
Ng6b  dg6   idac  sg6b  vdd  pmos_slvt nfin=32 l=21n   $ 32 units, one of 2
Ng7a  dg7   idac  sg7a  vdd  pmos_slvt nfin=32 l=21n   $ 32 units, one of 4
Ng7b  dg7   idac  sg7b  vdd  pmos_slvt nfin=32 l=21n   $ 32 units, one of 4
Ng7c  dg7   idac  sg7c  vdd  pmos_slvt nfin=32 l=21n   $ 32 units, one of 4
Ng7d  dg7   idac  sg7d  vdd  pmos_slvt nfin=32 l=21n   $ 32 units, one of 4
Rg0   vdd   sg0   {640k*rscale}
Rg1   vdd   sg1   {320k*rscale}
Rg2   vdd   sg2   {160k*rscale}
Rg3   vdd   sg3   {80k*rscale}
Rg4   vdd   sg4   {40k*rscale}
Rg5   vdd   sg5   {20k*rscale}
Rg6a  vdd   sg6a  {20k*rscale}
Rg6b  vdd   sg6b  {20k*rscale}
Rg7a  vdd   sg7a  {20k*rscale}
Rg7b  vdd   sg7b  {20k*rscale}
Rg7c  vdd   sg7c  {20k*rscale}
Rg7d  vdd   sg7d  {20k*rscale}

* Code switches, 15 mV at the slow corner
Nsg0  dg0   gain0 nb    vss  nmos_slvt nfin=1  l=21n   $ 1 unit
Nsg1  dg1   gain1 nb    vss  nmos_slvt nfin=1  l=21n   $ 2 units
Nsg2  dg2   gain2 nb    vss  nmos_slvt nfin=1  l=21n   $ 4 units
Nsg3  dg3   gain3 nb    vss  nmos_slvt nfin=2  l=21n   $ 8 units
Nsg4  dg4   gain4 nb    vss  nmos_slvt nfin=4  l=21n   $ 16 units
Nsg5  dg5   gain5 nb    vss  nmos_slvt nfin=8  l=21n   $ 32 units
Nsg6  dg6   gain6 nb    vss  nmos_slvt nfin=16 l=21n   $ 64 units
Nsg7  dg7   gain7 nb    vss  nmos_slvt nfin=32 l=21n   $ 128 units

* --------------------------------------------------------------------------
* Cell bias
* --------------------------------------------------------------------------
* Eight degenerated instances average their offsets, since every cell copies
* them. The ratio of 280 fins to 8 a cell sets 1 LSB to 0.357 uA at code 128,
* which puts the pump and DAC charge slopes equal mid-window. The large
* holding capacitor keeps the kick from the cells' drains, which grows with
* the word, well below one LSB.

Nnb1  nb    nb    snb1  vss  nmos_lvt nfin=35 l=42n    $ 12.5 uA, cell density
Nnb2  nb    nb    snb2  vss  nmos_lvt nfin=35 l=42n    $ 12.5 uA, cell density
Nnb3  nb    nb    snb3  vss  nmos_lvt nfin=35 l=42n    $ 12.5 uA, cell density
Nnb4  nb    nb    snb4  vss  nmos_lvt nfin=35 l=42n    $ 12.5 uA, cell density
Nnb5  nb    nb    snb5  vss  nmos_lvt nfin=35 l=42n    $ 12.5 uA, cell density
Nnb6  nb    nb    snb6  vss  nmos_lvt nfin=35 l=42n    $ 12.5 uA, cell density
Nnb7  nb    nb    snb7  vss  nmos_lvt nfin=35 l=42n    $ 12.5 uA, cell density
Nnb8  nb    nb    snb8  vss  nmos_lvt nfin=35 l=42n    $ 12.5 uA, cell density
Rnb1  snb1  vss   {2.93k*rscale}
Rnb2  snb2  vss   {2.93k*rscale}
Rnb3  snb3  vss   {2.93k*rscale}
Rnb4  snb4  vss   {2.93k*rscale}
Rnb5  snb5  vss   {2.93k*rscale}
Rnb6  snb6  vss   {2.93k*rscale}
Rnb7  snb7  vss   {2.93k*rscale}
Rnb8  snb8  vss   {2.93k*rscale}
Cnb   nb    vss   {10p*cscale}

* --------------------------------------------------------------------------
* Thermometer cells, 8 LSB each
* --------------------------------------------------------------------------
* The select switch sits above the sink, which empties the cell's node
* whenever the cell is not selected, so the charge a window draws from vctrl
* depends only on the word. Each sink has 37 mV of degeneration, as the bias
* diode has.

Nt0   rail  th0   xt0   vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc0   xt0   nb    st0   vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc0   st0   vss   {12.8k*rscale}
Nt1   rail  th1   xt1   vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc1   xt1   nb    st1   vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc1   st1   vss   {12.8k*rscale}
Nt2   rail  th2   xt2   vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc2   xt2   nb    st2   vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc2   st2   vss   {12.8k*rscale}
Nt3   rail  th3   xt3   vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc3   xt3   nb    st3   vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc3   st3   vss   {12.8k*rscale}
Nt4   rail  th4   xt4   vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc4   xt4   nb    st4   vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc4   st4   vss   {12.8k*rscale}
Nt5   rail  th5   xt5   vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc5   xt5   nb    st5   vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc5   st5   vss   {12.8k*rscale}
Nt6   rail  th6   xt6   vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc6   xt6   nb    st6   vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc6   st6   vss   {12.8k*rscale}
Nt7   rail  th7   xt7   vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc7   xt7   nb    st7   vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc7   st7   vss   {12.8k*rscale}
Nt8   rail  th8   xt8   vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc8   xt8   nb    st8   vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc8   st8   vss   {12.8k*rscale}
Nt9   rail  th9   xt9   vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc9   xt9   nb    st9   vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc9   st9   vss   {12.8k*rscale}
Nt10  rail  th10  xt10  vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc10  xt10  nb    st10  vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc10  st10  vss   {12.8k*rscale}
Nt11  rail  th11  xt11  vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc11  xt11  nb    st11  vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc11  st11  vss   {12.8k*rscale}
Nt12  rail  th12  xt12  vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc12  xt12  nb    st12  vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc12  st12  vss   {12.8k*rscale}
Nt13  rail  th13  xt13  vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc13  xt13  nb    st13  vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc13  st13  vss   {12.8k*rscale}
Nt14  rail  th14  xt14  vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc14  xt14  nb    st14  vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc14  st14  vss   {12.8k*rscale}
Nt15  rail  th15  xt15  vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc15  xt15  nb    st15  vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc15  st15  vss   {12.8k*rscale}
Nt16  rail  th16  xt16  vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc16  xt16  nb    st16  vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc16  st16  vss   {12.8k*rscale}
Nt17  rail  th17  xt17  vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc17  xt17  nb    st17  vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc17  st17  vss   {12.8k*rscale}
Nt18  rail  th18  xt18  vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc18  xt18  nb    st18  vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc18  st18  vss   {12.8k*rscale}
Nt19  rail  th19  xt19  vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc19  xt19  nb    st19  vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc19  st19  vss   {12.8k*rscale}
Nt20  rail  th20  xt20  vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc20  xt20  nb    st20  vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc20  st20  vss   {12.8k*rscale}
Nt21  rail  th21  xt21  vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc21  xt21  nb    st21  vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc21  st21  vss   {12.8k*rscale}
Nt22  rail  th22  xt22  vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc22  xt22  nb    st22  vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc22  st22  vss   {12.8k*rscale}
Nt23  rail  th23  xt23  vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc23  xt23  nb    st23  vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc23  st23  vss   {12.8k*rscale}
Nt24  rail  th24  xt24  vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc24  xt24  nb    st24  vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc24  st24  vss   {12.8k*rscale}
Nt25  rail  th25  xt25  vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc25  xt25  nb    st25  vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc25  st25  vss   {12.8k*rscale}
Nt26  rail  th26  xt26  vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc26  xt26  nb    st26  vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc26  st26  vss   {12.8k*rscale}
Nt27  rail  th27  xt27  vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc27  xt27  nb    st27  vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc27  st27  vss   {12.8k*rscale}
Nt28  rail  th28  xt28  vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc28  xt28  nb    st28  vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc28  st28  vss   {12.8k*rscale}
Nt29  rail  th29  xt29  vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc29  xt29  nb    st29  vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc29  st29  vss   {12.8k*rscale}
Nt30  rail  th30  xt30  vss  nmos_lvt nfin=1 l=21n     $ select, 30 mV at 0.2 V
Nc30  xt30  nb    st30  vss  nmos_lvt nfin=8 l=42n     $ 8 LSB, weak inversion
Rc30  st30  vss   {12.8k*rscale}

* --------------------------------------------------------------------------
* Binary cells, 1, 2 and 4 LSB
* --------------------------------------------------------------------------

Nb0   rail  bn0   xb0   vss  nmos_lvt nfin=1 l=21n     $ select, as a thermometer cell
Ncb0  xb0   nb    sb0   vss  nmos_lvt nfin=1 l=42n     $ 1 LSB at cell density
Rcb0  sb0   vss   {102.4k*rscale}
Nb1   rail  bn1   xb1   vss  nmos_lvt nfin=1 l=21n     $ select, as a thermometer cell
Ncb1  xb1   nb    sb1   vss  nmos_lvt nfin=2 l=42n     $ 2 LSB at cell density
Rcb1  sb1   vss   {51.2k*rscale}
Nb2   rail  bn2   xb2   vss  nmos_lvt nfin=1 l=21n     $ select, as a thermometer cell
Ncb2  xb2   nb    sb2   vss  nmos_lvt nfin=4 l=42n     $ 4 LSB at cell density
Rcb2  sb2   vss   {25.6k*rscale}

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

Cw1   winb   vss  {cwire*cscale}
Cw2   wbuf   vss  {cwire*cscale}
Cw3   rail   vss  {cwire*cscale}
Cw4   spa1   vss  {cwire*cscale}
Cw5   spa2   vss  {cwire*cscale}
Cw6   nb     vss  {cwire*cscale}
Cw7   spf1   vss  {cwire*cscale}
Cw8   spf2   vss  {cwire*cscale}
Cw9   spf3   vss  {cwire*cscale}
Cw10  dg0    vss  {cwire*cscale}
Cw11  sg0    vss  {cwire*cscale}
Cw12  dg1    vss  {cwire*cscale}
Cw13  sg1    vss  {cwire*cscale}
Cw14  dg2    vss  {cwire*cscale}
Cw15  sg2    vss  {cwire*cscale}
Cw16  dg3    vss  {cwire*cscale}
Cw17  sg3    vss  {cwire*cscale}
Cw18  dg4    vss  {cwire*cscale}
Cw19  sg4    vss  {cwire*cscale}
Cw20  dg5    vss  {cwire*cscale}
Cw21  sg5    vss  {cwire*cscale}
Cw22  dg6    vss  {cwire*cscale}
Cw23  sg6a   vss  {cwire*cscale}
Cw24  sg6b   vss  {cwire*cscale}
Cw25  dg7    vss  {cwire*cscale}
Cw26  sg7a   vss  {cwire*cscale}
Cw27  sg7b   vss  {cwire*cscale}
Cw28  sg7c   vss  {cwire*cscale}
Cw29  sg7d   vss  {cwire*cscale}
Cw30  snb1   vss  {cwire*cscale}
Cw31  snb2   vss  {cwire*cscale}
Cw32  snb3   vss  {cwire*cscale}
Cw33  snb4   vss  {cwire*cscale}
Cw34  snb5   vss  {cwire*cscale}
Cw35  snb6   vss  {cwire*cscale}
Cw36  snb7   vss  {cwire*cscale}
Cw37  snb8   vss  {cwire*cscale}
Cw38  xt0    vss  {cwire*cscale}
Cw39  st0    vss  {cwire*cscale}
Cw40  xt1    vss  {cwire*cscale}
Cw41  st1    vss  {cwire*cscale}
Cw42  xt2    vss  {cwire*cscale}
Cw43  st2    vss  {cwire*cscale}
Cw44  xt3    vss  {cwire*cscale}
Cw45  st3    vss  {cwire*cscale}
Cw46  xt4    vss  {cwire*cscale}
Cw47  st4    vss  {cwire*cscale}
Cw48  xt5    vss  {cwire*cscale}
Cw49  st5    vss  {cwire*cscale}
Cw50  xt6    vss  {cwire*cscale}
Cw51  st6    vss  {cwire*cscale}
Cw52  xt7    vss  {cwire*cscale}
Cw53  st7    vss  {cwire*cscale}
Cw54  xt8    vss  {cwire*cscale}
Cw55  st8    vss  {cwire*cscale}
Cw56  xt9    vss  {cwire*cscale}
Cw57  st9    vss  {cwire*cscale}
Cw58  xt10   vss  {cwire*cscale}
Cw59  st10   vss  {cwire*cscale}
Cw60  xt11   vss  {cwire*cscale}
Cw61  st11   vss  {cwire*cscale}
Cw62  xt12   vss  {cwire*cscale}
Cw63  st12   vss  {cwire*cscale}
Cw64  xt13   vss  {cwire*cscale}
Cw65  st13   vss  {cwire*cscale}
Cw66  xt14   vss  {cwire*cscale}
Cw67  st14   vss  {cwire*cscale}
Cw68  xt15   vss  {cwire*cscale}
Cw69  st15   vss  {cwire*cscale}
Cw70  xt16   vss  {cwire*cscale}
Cw71  st16   vss  {cwire*cscale}
Cw72  xt17   vss  {cwire*cscale}
Cw73  st17   vss  {cwire*cscale}
Cw74  xt18   vss  {cwire*cscale}
Cw75  st18   vss  {cwire*cscale}
Cw76  xt19   vss  {cwire*cscale}
Cw77  st19   vss  {cwire*cscale}
Cw78  xt20   vss  {cwire*cscale}
Cw79  st20   vss  {cwire*cscale}
Cw80  xt21   vss  {cwire*cscale}
Cw81  st21   vss  {cwire*cscale}
Cw82  xt22   vss  {cwire*cscale}
Cw83  st22   vss  {cwire*cscale}
Cw84  xt23   vss  {cwire*cscale}
Cw85  st23   vss  {cwire*cscale}
Cw86  xt24   vss  {cwire*cscale}
Cw87  st24   vss  {cwire*cscale}
Cw88  xt25   vss  {cwire*cscale}
Cw89  st25   vss  {cwire*cscale}
Cw90  xt26   vss  {cwire*cscale}
Cw91  st26   vss  {cwire*cscale}
Cw92  xt27   vss  {cwire*cscale}
Cw93  st27   vss  {cwire*cscale}
Cw94  xt28   vss  {cwire*cscale}
Cw95  st28   vss  {cwire*cscale}
Cw96  xt29   vss  {cwire*cscale}
Cw97  st29   vss  {cwire*cscale}
Cw98  xt30   vss  {cwire*cscale}
Cw99  st30   vss  {cwire*cscale}
Cw100 xb0    vss  {cwire*cscale}
Cw101 sb0    vss  {cwire*cscale}
Cw102 xb1    vss  {cwire*cscale}
Cw103 sb1    vss  {cwire*cscale}
Cw104 xb2    vss  {cwire*cscale}
Cw105 sb2    vss  {cwire*cscale}
Cw106 idac   vss  {cwire*cscale}
Cw107 vctrl  vss  {cwire*cscale}

.ends dac
