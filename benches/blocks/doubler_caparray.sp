* Capacitor array, flying and parasitic capacitance
.include header.spice
.include caparray.spice

VFA flya 0 dc 0 ac 1
VFB flyb 0 dc 0
VP1 ph1 0 dc 0
VP2 ph2 0 dc 0
XCAP flya flyb ph1 ph2 caparray

.control
ac lin 1 1k 1k
let w = 2*pi*1e3
let cf_a = mag(i(VP1))/w
let ctop_a = mag(i(VFA))/w - cf_a
print cf_a ctop_a

alter VFA ac=0
alter VP1 ac=1
ac lin 1 1k 1k
let w = 2*pi*1e3
let cbottom_a = mag(i(VP1))/w - mag(i(VFA))/w
print cbottom_a
.endc

.end
