Pump spread: UP, DN, offset and DAC full-scale currents in DC
* --------------------------------------------------------------------------
* pump_spread.sp   Pump and DAC currents at three control voltages
* --------------------------------------------------------------------------

.include fit.inc

* --------------------------------------------------------------------------
* Supply, bias, pump and DAC
* --------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Iref  vdd   iref  20u
Xbias vdd 0 iref icp ioff idac isen bias

* Sensor bias lands on a diode like its own
Nsen  isen  isen  0     0     nmos_lvt nfin=2 l=42n

* --------------------------------------------------------------------------
* States
* --------------------------------------------------------------------------
* One sweep of st from 0 to 11 steps through UP, DN, offset and DAC, each at
* vctrl of 0.20, 0.325 and 0.45 V, with one switch on at a time. A single
* sweep starts each state from the last one's solution, where separate
* operating points each needed gmin stepping and took four times as long.

Vst   st    0     0
Bctl  vctrl 0     V = 0.2 + 0.125*(v(st) - 3*floor(v(st)/3 + 0.01))
Bup   up    0     V = floor(v(st)/3 + 0.01) == 0 ? vdd : 0
Bdn   dn    0     V = floor(v(st)/3 + 0.01) == 1 ? vdd : 0
Bwcp  wcp   0     V = floor(v(st)/3 + 0.01) == 2 ? vdd : 0
Bwdac wdac  0     V = floor(v(st)/3 + 0.01) == 3 ? vdd : 0
Von   on    0     {vdd}

Xcp   vdd 0 up dn wcp icp ioff cpo cp
Vqcp  cpo   vctrl 0

* Every cell selected and gain code 128
Xdac  vdd 0 wdac
+ on on on on on on on on on on on on on on on on on
+ on on on on on on on on on on on on on on on on on
+ 0 0 0 0 0 0 0 on idac daco dac
Vqdac daco  vctrl 0

.control
set noaskquit

dc vst 0 11 1
let cur_pump = i(vqcp)
let cur_dac  = -i(vqdac)
if length(cur_pump) ne 12
  echo "error: the sweep did not give twelve states"
  quit 1
end

* --------------------------------------------------------------------------
* Keys
* --------------------------------------------------------------------------
* Currents are printed positive in their own sense, UP into vctrl and the
* sinks out of it. A current of the wrong sign means the branch did not
* switch.

compose tags values 200 325 450
let failures = 0
let j = 0
while j < 3
  let tag = tags[j]
  let a = cur_pump[j]
  let failures = failures + (a le 0)
  echo "up_a_v$&tag = $&a"
  let a = -cur_pump[j + 3]
  let failures = failures + (a le 0)
  echo "dn_a_v$&tag = $&a"
  let a = -cur_pump[j + 6]
  let failures = failures + (a le 0)
  echo "offset_a_v$&tag = $&a"
  let a = cur_dac[j + 9]
  let failures = failures + (a le 0)
  echo "dac_a_v$&tag = $&a"
  let j = j + 1
end
if failures > 0
  echo "error: $&failures currents of the wrong sign"
  quit 1
end
.endc

.end
