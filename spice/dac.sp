* --------------------------------------------------------------------------
* dac.sp           Spur-cancellation current DAC with gain trim
* --------------------------------------------------------------------------

.subckt dac vdd vss win th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12
+ th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27
+ th28 th29 th30 bn0 bn1 bn2 gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
+ idac vctrl

* Window switch
Nwi1  winb  win   vss   vss  nmos_lvt nfin=2 l=21n
Nwi2  winb  win   vdd   vdd  pmos_lvt nfin=3 l=21n
Nwi3  wbuf  winb  vss   vss  nmos_lvt nfin=6 l=21n
Nwi4  wbuf  winb  vdd   vdd  pmos_lvt nfin=9 l=21n
Nwn   vctrl wbuf  rail  vss  nmos_lvt nfin=96 l=21n
Nwp   vctrl winb  rail  vdd  pmos_lvt nfin=96 l=21n
Nwr   rail  winb  vss   vss  nmos_lvt nfin=1 l=21n

* Gain reference diode, 20 uA from bias
Npa1  idac  idac  spa1  vdd  pmos_lvt nfin=32 l=21n
Npa2  idac  idac  spa2  vdd  pmos_lvt nfin=32 l=21n
Rpa1  vdd   spa1  {15k*rscale}
Rpa2  vdd   spa2  {15k*rscale}
Cpa   vdd   idac  {1p*cscale}

* Gain sources
Npf1  nb    idac  spf1  vdd  pmos_lvt nfin=64 l=21n
Npf2  nb    idac  spf2  vdd  pmos_lvt nfin=64 l=21n
Npf3  nb    idac  spf3  vdd  pmos_lvt nfin=64 l=21n
Rpf1  vdd   spf1  {7.5k*rscale}
Rpf2  vdd   spf2  {7.5k*rscale}
Rpf3  vdd   spf3  {7.5k*rscale}

Ng0   dg0   idac  sg0   vdd  pmos_lvt nfin=1 l=21n
Rg0   vdd   sg0   {480k*rscale}
Ng1   dg1   idac  sg1   vdd  pmos_lvt nfin=2 l=21n
Rg1   vdd   sg1   {240k*rscale}
Ng2   dg2   idac  sg2   vdd  pmos_lvt nfin=4 l=21n
Rg2   vdd   sg2   {120k*rscale}
Ng3   dg3   idac  sg3   vdd  pmos_lvt nfin=8 l=21n
Rg3   vdd   sg3   {60k*rscale}
Ng4   dg4   idac  sg4   vdd  pmos_lvt nfin=16 l=21n
Rg4   vdd   sg4   {30k*rscale}
Ng5   dg5   idac  sg5   vdd  pmos_lvt nfin=32 l=21n
Rg5   vdd   sg5   {15k*rscale}
Ng6   dg6   idac  sg6   vdd  pmos_lvt nfin=64 l=21n
Rg6   vdd   sg6   {7.5k*rscale}
Ng7a  dg7   idac  sg7a  vdd  pmos_lvt nfin=64 l=21n
Ng7b  dg7   idac  sg7b  vdd  pmos_lvt nfin=64 l=21n
Rg7a  vdd   sg7a  {7.5k*rscale}
Rg7b  vdd   sg7b  {7.5k*rscale}

* Gain switches
Nsg0  dg0   gain0 nb    vss  nmos_lvt nfin=1 l=21n
Nsg1  dg1   gain1 nb    vss  nmos_lvt nfin=1 l=21n
Nsg2  dg2   gain2 nb    vss  nmos_lvt nfin=1 l=21n
Nsg3  dg3   gain3 nb    vss  nmos_lvt nfin=1 l=21n
Nsg4  dg4   gain4 nb    vss  nmos_lvt nfin=2 l=21n
Nsg5  dg5   gain5 nb    vss  nmos_lvt nfin=4 l=21n
Nsg6  dg6   gain6 nb    vss  nmos_lvt nfin=8 l=21n
Nsg7  dg7   gain7 nb    vss  nmos_lvt nfin=16 l=21n

* Cell bias diode, eight instances
Nnb1  nb    nb    snb1  vss  nmos_lvt nfin=35 l=42n
Nnb2  nb    nb    snb2  vss  nmos_lvt nfin=35 l=42n
Nnb3  nb    nb    snb3  vss  nmos_lvt nfin=35 l=42n
Nnb4  nb    nb    snb4  vss  nmos_lvt nfin=35 l=42n
Nnb5  nb    nb    snb5  vss  nmos_lvt nfin=35 l=42n
Nnb6  nb    nb    snb6  vss  nmos_lvt nfin=35 l=42n
Nnb7  nb    nb    snb7  vss  nmos_lvt nfin=35 l=42n
Nnb8  nb    nb    snb8  vss  nmos_lvt nfin=35 l=42n
Rnb1  snb1  vss   {2.93k*rscale}
Rnb2  snb2  vss   {2.93k*rscale}
Rnb3  snb3  vss   {2.93k*rscale}
Rnb4  snb4  vss   {2.93k*rscale}
Rnb5  snb5  vss   {2.93k*rscale}
Rnb6  snb6  vss   {2.93k*rscale}
Rnb7  snb7  vss   {2.93k*rscale}
Rnb8  snb8  vss   {2.93k*rscale}
Cnb   nb    vss   {10p*cscale}

* Thermometer cells
Nt0   rail  th0   xt0   vss  nmos_lvt nfin=1 l=21n
Nc0   xt0   nb    st0   vss  nmos_lvt nfin=8 l=42n
Rc0   st0   vss   {12.8k*rscale}
Nt1   rail  th1   xt1   vss  nmos_lvt nfin=1 l=21n
Nc1   xt1   nb    st1   vss  nmos_lvt nfin=8 l=42n
Rc1   st1   vss   {12.8k*rscale}
Nt2   rail  th2   xt2   vss  nmos_lvt nfin=1 l=21n
Nc2   xt2   nb    st2   vss  nmos_lvt nfin=8 l=42n
Rc2   st2   vss   {12.8k*rscale}
Nt3   rail  th3   xt3   vss  nmos_lvt nfin=1 l=21n
Nc3   xt3   nb    st3   vss  nmos_lvt nfin=8 l=42n
Rc3   st3   vss   {12.8k*rscale}
Nt4   rail  th4   xt4   vss  nmos_lvt nfin=1 l=21n
Nc4   xt4   nb    st4   vss  nmos_lvt nfin=8 l=42n
Rc4   st4   vss   {12.8k*rscale}
Nt5   rail  th5   xt5   vss  nmos_lvt nfin=1 l=21n
Nc5   xt5   nb    st5   vss  nmos_lvt nfin=8 l=42n
Rc5   st5   vss   {12.8k*rscale}
Nt6   rail  th6   xt6   vss  nmos_lvt nfin=1 l=21n
Nc6   xt6   nb    st6   vss  nmos_lvt nfin=8 l=42n
Rc6   st6   vss   {12.8k*rscale}
Nt7   rail  th7   xt7   vss  nmos_lvt nfin=1 l=21n
Nc7   xt7   nb    st7   vss  nmos_lvt nfin=8 l=42n
Rc7   st7   vss   {12.8k*rscale}
Nt8   rail  th8   xt8   vss  nmos_lvt nfin=1 l=21n
Nc8   xt8   nb    st8   vss  nmos_lvt nfin=8 l=42n
Rc8   st8   vss   {12.8k*rscale}
Nt9   rail  th9   xt9   vss  nmos_lvt nfin=1 l=21n
Nc9   xt9   nb    st9   vss  nmos_lvt nfin=8 l=42n
Rc9   st9   vss   {12.8k*rscale}
Nt10  rail  th10  xt10  vss  nmos_lvt nfin=1 l=21n
Nc10  xt10  nb    st10  vss  nmos_lvt nfin=8 l=42n
Rc10  st10  vss   {12.8k*rscale}
Nt11  rail  th11  xt11  vss  nmos_lvt nfin=1 l=21n
Nc11  xt11  nb    st11  vss  nmos_lvt nfin=8 l=42n
Rc11  st11  vss   {12.8k*rscale}
Nt12  rail  th12  xt12  vss  nmos_lvt nfin=1 l=21n
Nc12  xt12  nb    st12  vss  nmos_lvt nfin=8 l=42n
Rc12  st12  vss   {12.8k*rscale}
Nt13  rail  th13  xt13  vss  nmos_lvt nfin=1 l=21n
Nc13  xt13  nb    st13  vss  nmos_lvt nfin=8 l=42n
Rc13  st13  vss   {12.8k*rscale}
Nt14  rail  th14  xt14  vss  nmos_lvt nfin=1 l=21n
Nc14  xt14  nb    st14  vss  nmos_lvt nfin=8 l=42n
Rc14  st14  vss   {12.8k*rscale}
Nt15  rail  th15  xt15  vss  nmos_lvt nfin=1 l=21n
Nc15  xt15  nb    st15  vss  nmos_lvt nfin=8 l=42n
Rc15  st15  vss   {12.8k*rscale}
Nt16  rail  th16  xt16  vss  nmos_lvt nfin=1 l=21n
Nc16  xt16  nb    st16  vss  nmos_lvt nfin=8 l=42n
Rc16  st16  vss   {12.8k*rscale}
Nt17  rail  th17  xt17  vss  nmos_lvt nfin=1 l=21n
Nc17  xt17  nb    st17  vss  nmos_lvt nfin=8 l=42n
Rc17  st17  vss   {12.8k*rscale}
Nt18  rail  th18  xt18  vss  nmos_lvt nfin=1 l=21n
Nc18  xt18  nb    st18  vss  nmos_lvt nfin=8 l=42n
Rc18  st18  vss   {12.8k*rscale}
Nt19  rail  th19  xt19  vss  nmos_lvt nfin=1 l=21n
Nc19  xt19  nb    st19  vss  nmos_lvt nfin=8 l=42n
Rc19  st19  vss   {12.8k*rscale}
Nt20  rail  th20  xt20  vss  nmos_lvt nfin=1 l=21n
Nc20  xt20  nb    st20  vss  nmos_lvt nfin=8 l=42n
Rc20  st20  vss   {12.8k*rscale}
Nt21  rail  th21  xt21  vss  nmos_lvt nfin=1 l=21n
Nc21  xt21  nb    st21  vss  nmos_lvt nfin=8 l=42n
Rc21  st21  vss   {12.8k*rscale}
Nt22  rail  th22  xt22  vss  nmos_lvt nfin=1 l=21n
Nc22  xt22  nb    st22  vss  nmos_lvt nfin=8 l=42n
Rc22  st22  vss   {12.8k*rscale}
Nt23  rail  th23  xt23  vss  nmos_lvt nfin=1 l=21n
Nc23  xt23  nb    st23  vss  nmos_lvt nfin=8 l=42n
Rc23  st23  vss   {12.8k*rscale}
Nt24  rail  th24  xt24  vss  nmos_lvt nfin=1 l=21n
Nc24  xt24  nb    st24  vss  nmos_lvt nfin=8 l=42n
Rc24  st24  vss   {12.8k*rscale}
Nt25  rail  th25  xt25  vss  nmos_lvt nfin=1 l=21n
Nc25  xt25  nb    st25  vss  nmos_lvt nfin=8 l=42n
Rc25  st25  vss   {12.8k*rscale}
Nt26  rail  th26  xt26  vss  nmos_lvt nfin=1 l=21n
Nc26  xt26  nb    st26  vss  nmos_lvt nfin=8 l=42n
Rc26  st26  vss   {12.8k*rscale}
Nt27  rail  th27  xt27  vss  nmos_lvt nfin=1 l=21n
Nc27  xt27  nb    st27  vss  nmos_lvt nfin=8 l=42n
Rc27  st27  vss   {12.8k*rscale}
Nt28  rail  th28  xt28  vss  nmos_lvt nfin=1 l=21n
Nc28  xt28  nb    st28  vss  nmos_lvt nfin=8 l=42n
Rc28  st28  vss   {12.8k*rscale}
Nt29  rail  th29  xt29  vss  nmos_lvt nfin=1 l=21n
Nc29  xt29  nb    st29  vss  nmos_lvt nfin=8 l=42n
Rc29  st29  vss   {12.8k*rscale}
Nt30  rail  th30  xt30  vss  nmos_lvt nfin=1 l=21n
Nc30  xt30  nb    st30  vss  nmos_lvt nfin=8 l=42n
Rc30  st30  vss   {12.8k*rscale}

* Binary cells
Nb0   rail  bn0   xb0   vss  nmos_lvt nfin=1 l=21n
Ncb0  xb0   nb    sb0   vss  nmos_lvt nfin=1 l=42n
Rcb0  sb0   vss   {102.4k*rscale}
Nb1   rail  bn1   xb1   vss  nmos_lvt nfin=1 l=21n
Ncb1  xb1   nb    sb1   vss  nmos_lvt nfin=2 l=42n
Rcb1  sb1   vss   {51.2k*rscale}
Nb2   rail  bn2   xb2   vss  nmos_lvt nfin=1 l=21n
Ncb2  xb2   nb    sb2   vss  nmos_lvt nfin=4 l=42n
Rcb2  sb2   vss   {25.6k*rscale}

* Wire loads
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
Cw23  sg6    vss  {cwire*cscale}
Cw24  dg7    vss  {cwire*cscale}
Cw25  sg7a   vss  {cwire*cscale}
Cw26  sg7b   vss  {cwire*cscale}
Cw27  snb1   vss  {cwire*cscale}
Cw28  snb2   vss  {cwire*cscale}
Cw29  snb3   vss  {cwire*cscale}
Cw30  snb4   vss  {cwire*cscale}
Cw31  snb5   vss  {cwire*cscale}
Cw32  snb6   vss  {cwire*cscale}
Cw33  snb7   vss  {cwire*cscale}
Cw34  snb8   vss  {cwire*cscale}
Cw35  xt0    vss  {cwire*cscale}
Cw36  st0    vss  {cwire*cscale}
Cw37  xt1    vss  {cwire*cscale}
Cw38  st1    vss  {cwire*cscale}
Cw39  xt2    vss  {cwire*cscale}
Cw40  st2    vss  {cwire*cscale}
Cw41  xt3    vss  {cwire*cscale}
Cw42  st3    vss  {cwire*cscale}
Cw43  xt4    vss  {cwire*cscale}
Cw44  st4    vss  {cwire*cscale}
Cw45  xt5    vss  {cwire*cscale}
Cw46  st5    vss  {cwire*cscale}
Cw47  xt6    vss  {cwire*cscale}
Cw48  st6    vss  {cwire*cscale}
Cw49  xt7    vss  {cwire*cscale}
Cw50  st7    vss  {cwire*cscale}
Cw51  xt8    vss  {cwire*cscale}
Cw52  st8    vss  {cwire*cscale}
Cw53  xt9    vss  {cwire*cscale}
Cw54  st9    vss  {cwire*cscale}
Cw55  xt10   vss  {cwire*cscale}
Cw56  st10   vss  {cwire*cscale}
Cw57  xt11   vss  {cwire*cscale}
Cw58  st11   vss  {cwire*cscale}
Cw59  xt12   vss  {cwire*cscale}
Cw60  st12   vss  {cwire*cscale}
Cw61  xt13   vss  {cwire*cscale}
Cw62  st13   vss  {cwire*cscale}
Cw63  xt14   vss  {cwire*cscale}
Cw64  st14   vss  {cwire*cscale}
Cw65  xt15   vss  {cwire*cscale}
Cw66  st15   vss  {cwire*cscale}
Cw67  xt16   vss  {cwire*cscale}
Cw68  st16   vss  {cwire*cscale}
Cw69  xt17   vss  {cwire*cscale}
Cw70  st17   vss  {cwire*cscale}
Cw71  xt18   vss  {cwire*cscale}
Cw72  st18   vss  {cwire*cscale}
Cw73  xt19   vss  {cwire*cscale}
Cw74  st19   vss  {cwire*cscale}
Cw75  xt20   vss  {cwire*cscale}
Cw76  st20   vss  {cwire*cscale}
Cw77  xt21   vss  {cwire*cscale}
Cw78  st21   vss  {cwire*cscale}
Cw79  xt22   vss  {cwire*cscale}
Cw80  st22   vss  {cwire*cscale}
Cw81  xt23   vss  {cwire*cscale}
Cw82  st23   vss  {cwire*cscale}
Cw83  xt24   vss  {cwire*cscale}
Cw84  st24   vss  {cwire*cscale}
Cw85  xt25   vss  {cwire*cscale}
Cw86  st25   vss  {cwire*cscale}
Cw87  xt26   vss  {cwire*cscale}
Cw88  st26   vss  {cwire*cscale}
Cw89  xt27   vss  {cwire*cscale}
Cw90  st27   vss  {cwire*cscale}
Cw91  xt28   vss  {cwire*cscale}
Cw92  st28   vss  {cwire*cscale}
Cw93  xt29   vss  {cwire*cscale}
Cw94  st29   vss  {cwire*cscale}
Cw95  xt30   vss  {cwire*cscale}
Cw96  st30   vss  {cwire*cscale}
Cw97  xb0    vss  {cwire*cscale}
Cw98  sb0    vss  {cwire*cscale}
Cw99  xb1    vss  {cwire*cscale}
Cw100 sb1    vss  {cwire*cscale}
Cw101 xb2    vss  {cwire*cscale}
Cw102 sb2    vss  {cwire*cscale}
Cw103 idac   vss  {cwire*cscale}
Cw104 vctrl  vss  {cwire*cscale}

.ends dac
