Headroom and breakdown under overdrive

* Sensor EMF, stepped through 100 mV and 300 mV of both signs
Vcm cm 0 {vdd-0.85}
Vemf emf 0 dc 0 pwl(0 0 1u 0 1.02u 0.1 2u 0.1 2.02u -0.1 3u -0.1 3.02u 0.3 4u 0.3 4.02u -0.3 5u -0.3 5.02u 0 6u 0)
Eemfp srcp cm emf 0 0.5
Eemfn srcn cm emf 0 -0.5
Rsrcp srcp inp 50
Rsrcn srcn inn 50

.include benches/include/static.spice

.control
set filetype=binary
* Use Gear integration, because an S1 unit that leaves cut-off stalls the
* default method on its self-heating node.
option method=gear reltol=1e-4

* Step the overdrive and hold each value for 1 us
tran 100n 6u 0 5n

* Keep every node at the simulator's own time points, the end of every hold included
write headroom_points.raw
.endc
.end
