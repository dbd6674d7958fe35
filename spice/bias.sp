* --------------------------------------------------------------------------
* bias.sp          Bias mirrors from the 20 uA reference
* --------------------------------------------------------------------------

.subckt bias vdd vss iref icp ioff idac isen

* --------------------------------------------------------------------------
* Distribution
* --------------------------------------------------------------------------
* icp and idac sink 30 uA and 20 uA out of the PMOS diodes in cp and dac.
* ioff and isen source 20 uA and 5 uA into NMOS diodes in cp and sensor.
* The pump-to-DAC ratio passes through icp and idac, so their mirrors are
* built of 5 uA instances with 120 mV of degeneration each.

* Reference diode, 20 uA in
Nrf1  iref  iref  srf1  vss  nmos_lvt nfin=2 l=42n     $ 5 uA instance
Nrf2  iref  iref  srf2  vss  nmos_lvt nfin=2 l=42n     $ 5 uA instance
Nrf3  iref  iref  srf3  vss  nmos_lvt nfin=2 l=42n     $ 5 uA instance
Nrf4  iref  iref  srf4  vss  nmos_lvt nfin=2 l=42n     $ 5 uA instance
Rrf1  srf1  vss   {24k*rscale}
Rrf2  srf2  vss   {24k*rscale}
Rrf3  srf3  vss   {24k*rscale}
Rrf4  srf4  vss   {24k*rscale}
Crf   iref  vss   {1p*cscale}

* Pump UP reference, 30 uA out of cp
Ncp1  icp   iref  scp1  vss  nmos_lvt nfin=2 l=42n     $ 5 uA instance
Ncp2  icp   iref  scp2  vss  nmos_lvt nfin=2 l=42n     $ 5 uA instance
Ncp3  icp   iref  scp3  vss  nmos_lvt nfin=2 l=42n     $ 5 uA instance
Ncp4  icp   iref  scp4  vss  nmos_lvt nfin=2 l=42n     $ 5 uA instance
Ncp5  icp   iref  scp5  vss  nmos_lvt nfin=2 l=42n     $ 5 uA instance
Ncp6  icp   iref  scp6  vss  nmos_lvt nfin=2 l=42n     $ 5 uA instance
Rcp1  scp1  vss   {24k*rscale}
Rcp2  scp2  vss   {24k*rscale}
Rcp3  scp3  vss   {24k*rscale}
Rcp4  scp4  vss   {24k*rscale}
Rcp5  scp5  vss   {24k*rscale}
Rcp6  scp6  vss   {24k*rscale}

* DAC gain reference, 20 uA out of dac
Nda1  idac  iref  sda1  vss  nmos_lvt nfin=2 l=42n     $ 5 uA instance
Nda2  idac  iref  sda2  vss  nmos_lvt nfin=2 l=42n     $ 5 uA instance
Nda3  idac  iref  sda3  vss  nmos_lvt nfin=2 l=42n     $ 5 uA instance
Nda4  idac  iref  sda4  vss  nmos_lvt nfin=2 l=42n     $ 5 uA instance
Rda1  sda1  vss   {24k*rscale}
Rda2  sda2  vss   {24k*rscale}
Rda3  sda3  vss   {24k*rscale}
Rda4  sda4  vss   {24k*rscale}

* PMOS mirror for the sourced outputs
Nmr1  pm    iref  smr1  vss  nmos_lvt nfin=8 l=42n     $ 20 uA, four instances' worth
Rmr1  smr1  vss   {6k*rscale}
Npm1  pm    pm    spm1  vdd  pmos_lvt nfin=8 l=42n     $ 20 uA, light degeneration
Rpm1  vdd   spm1  {2k*rscale}
Cpm   vdd   pm    {1p*cscale}

* Pump sink reference, 20 uA into cp
Npo1  ioff  pm    spo1  vdd  pmos_lvt nfin=8 l=42n     $ 20 uA, as the diode
Rpo1  vdd   spo1  {2k*rscale}

* Sensor bias, 5 uA into its diode
Nps1  isen  pm    sps1  vdd  pmos_lvt nfin=2 l=42n     $ 5 uA, a quarter of the diode
Rps1  vdd   sps1  {8k*rscale}

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

Cw1   srf1  vss   {cwire*cscale}
Cw2   srf2  vss   {cwire*cscale}
Cw3   srf3  vss   {cwire*cscale}
Cw4   srf4  vss   {cwire*cscale}
Cw5   scp1  vss   {cwire*cscale}
Cw6   scp2  vss   {cwire*cscale}
Cw7   scp3  vss   {cwire*cscale}
Cw8   scp4  vss   {cwire*cscale}
Cw9   scp5  vss   {cwire*cscale}
Cw10  scp6  vss   {cwire*cscale}
Cw11  sda1  vss   {cwire*cscale}
Cw12  sda2  vss   {cwire*cscale}
Cw13  sda3  vss   {cwire*cscale}
Cw14  sda4  vss   {cwire*cscale}
Cw15  smr1  vss   {cwire*cscale}
Cw16  spm1  vss   {cwire*cscale}
Cw17  spo1  vss   {cwire*cscale}
Cw18  sps1  vss   {cwire*cscale}
Cw19  pm    vss   {cwire*cscale}
Cw20  iref  vss   {cwire*cscale}
Cw21  icp   vss   {cwire*cscale}
Cw22  ioff  vss   {cwire*cscale}
Cw23  idac  vss   {cwire*cscale}
Cw24  isen  vss   {cwire*cscale}

.ends bias
