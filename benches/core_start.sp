* Core start-up: IOSC after a 100 us supply ramp, mid code, into the ring's reference diode
.include ../cells/ptk_core.spice

* Trapezoidal integration and a 0.5 us step limit: with gear or longer steps the kit's MOS
* models stopped now and then on a time step too small in the first microsecond of the ramp.
.option reltol=1e-4

* supply, ramped through the rail resistance and its decoupling
vsup sup 0 dc {vdd} pwl(0 0 100u {vdd})
rsup sup vdd 10
csup vdd 0 10p

* trim pins at code 16 through 1 kOhm
vhigh high 0 dc {vdd} pwl(0 0 100u {vdd})
rtrim4 high trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xcore vdd 0 trim4 trim3 trim2 trim1 trim0 iosc ptk_core

* ring reference diode, 3 by 3 units of 2/10 diode-connected
vsense iosc diode 0
xd11 diode diode d1a 0 sg13_lv_nmos w=2u l=10u
xd12 d1a diode d1b 0 sg13_lv_nmos w=2u l=10u
xd13 d1b diode 0 0 sg13_lv_nmos w=2u l=10u
xd21 diode diode d2a 0 sg13_lv_nmos w=2u l=10u
xd22 d2a diode d2b 0 sg13_lv_nmos w=2u l=10u
xd23 d2b diode 0 0 sg13_lv_nmos w=2u l=10u
xd31 diode diode d3a 0 sg13_lv_nmos w=2u l=10u
xd32 d3a diode d3b 0 sg13_lv_nmos w=2u l=10u
xd33 d3b diode 0 0 sg13_lv_nmos w=2u l=10u

* live operating point, every node near its running level
* The op only finds the running state when the long strings start near it as well.
.nodeset v(xcore.pb)={vdd-0.25} v(xcore.xbias.ng)=0.3 v(xcore.xbias.x)={vdd}
+ v(xcore.xbias.ga)=0.38 v(xcore.xbias.mda_1)=0.065 v(xcore.xbias.gb)={vdd-0.79}
+ v(xcore.xbias.mdb_1)={vdd-0.055} v(xcore.xbias.mdb_2)={vdd-0.115} v(xcore.xbias.mdb_3)={vdd-0.2}
+ v(xcore.xbias.s)={vdd-0.034} v(xcore.xbias.sm)={vdd-0.012}
+ v(xcore.xbias.msa_1)={vdd-0.003} v(xcore.xbias.msa_2)={vdd-0.006} v(xcore.xbias.msa_3)={vdd-0.009}
+ v(xcore.xbias.msb_1)={vdd-0.0139} v(xcore.xbias.msb_2)={vdd-0.0153} v(xcore.xbias.msb_3)={vdd-0.0167} v(xcore.xbias.msb_4)={vdd-0.0181}
+ v(xcore.xbias.msb_5)={vdd-0.0195} v(xcore.xbias.msb_6)={vdd-0.0209} v(xcore.xbias.msb_7)={vdd-0.0223} v(xcore.xbias.msb_8)={vdd-0.0237}
+ v(xcore.xbias.msb_9)={vdd-0.0251} v(xcore.xbias.msb_10)={vdd-0.0265} v(xcore.xbias.msb_11)={vdd-0.0279} v(xcore.xbias.msb_12)={vdd-0.0293}
+ v(xcore.xbias.msb_13)={vdd-0.0307} v(xcore.xbias.msb_14)={vdd-0.0321} v(xcore.xbias.msb_15)={vdd-0.0335}
+ v(xcore.xbias.mn2a_1)=0.08 v(xcore.xbias.mn2a_2)=0.045 v(xcore.xbias.mn2a_3)=0.02
+ v(xcore.xbias.mn2b_1)=0.08 v(xcore.xbias.mn2b_2)=0.045 v(xcore.xbias.mn2b_3)=0.02
+ v(xcore.xbias.mn1a_1)=0.08 v(xcore.xbias.mn1a_2)=0.045 v(xcore.xbias.mn1a_3)=0.02
+ v(xcore.xbias.mn1b_1)=0.08 v(xcore.xbias.mn1b_2)=0.045 v(xcore.xbias.mn1b_3)=0.02
+ v(xcore.xbias.mnb_1)=0.08 v(xcore.xbias.mnb_2)=0.045 v(xcore.xbias.mnb_3)=0.02
+ v(xcore.xtrim.d0)={vdd} v(xcore.xtrim.d1)={vdd} v(xcore.xtrim.d2)={vdd} v(xcore.xtrim.d3)={vdd}
+ v(xcore.xtrim.d4)=0.2 v(iosc)=0.2 v(diode)=0.2
+ v(d1a)=0.037 v(d2a)=0.037 v(d3a)=0.037 v(d1b)=0.014 v(d2b)=0.014 v(d3b)=0.014

.control
op
let live = vsense#branch
set live = $&live

* ramp from zero
save vsense#branch
tran 1u 1000u 0 0.5u uic

* last point outside 10% of the live current, then interpolate into the band
let error = abs(vsense#branch / $live - 1)
let k = length(error) - 1
if error[k] < 0.1
  while error[k] < 0.1
    let k = k - 1
  end
  let fraction = (error[k] - 0.1) / (error[k] - error[k + 1])
  let start = 1e6 * (time[k] + fraction * (time[k + 1] - time[k]))
  echo start_us = $&start
end
.endc
.end
