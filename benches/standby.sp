* standby: supply current with EN held low

.include ../cells/padtick.spice

* supply with its source impedance, a 10 us ramp written point by point
* The breakpoints every 0.5 us keep the solver's steps short while the core's stacked resets come
* out of their floating state. As one 10 us segment the ramp stopped on a time step too small
* near a third of the rail at ss and sf, 0 C, on the extracted core.
vsup vsrc 0 pwl(0 0 0.5u {0.05*vdd} 1u {0.1*vdd} 1.5u {0.15*vdd} 2u {0.2*vdd} 2.5u {0.25*vdd}
+ 3u {0.3*vdd} 3.5u {0.35*vdd} 4u {0.4*vdd} 4.5u {0.45*vdd} 5u {0.5*vdd} 5.5u {0.55*vdd}
+ 6u {0.6*vdd} 6.5u {0.65*vdd} 7u {0.7*vdd} 7.5u {0.75*vdd} 8u {0.8*vdd} 8.5u {0.85*vdd}
+ 9u {0.9*vdd} 9.5u {0.95*vdd} 10u {vdd})
rsup vsrc vdd 10

* mid code 16 from the hub, through its drivers' resistance
rtrim4 vdd trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* disabled by the hub through its driver's resistance
ren 0 en 1k

xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out padtick

* counter input
cload out 0 30f

* Every current is near picoamps, and at the default abstol of 1 pA the run crawls and the
* operating point fails. The run therefore starts at zero with uic, on 1e-10.
.option method=gear reltol=1e-4 abstol=1e-10

* The nodes that EN leaves floating leak to their standby levels over milliseconds. At ff_hot
* the current climbs from 32 to 40.0 nA in the first millisecond. At 0 C it takes longer: at
* fs, 1.26 V it dips to 2.61 nA, rises to 2.82 nA and is flat after 6 ms, and at sf, 1.26 V it
* still moves by 0.01 nA in the last millisecond of ten. The average is therefore taken over the
* last of 10 ms, and the millisecond before it must agree within 2% or 0.1 nA. The run costs
* about 5 s.
.control
save i(vsup) v(vdd)
tran 1u 10m 0 10u uic
write standby.raw i(vsup) v(vdd)
.endc

.end
