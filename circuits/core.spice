* Badstep core: clock generator, doubler and flying capacitors (the drawn block)
.include clockgen.spice
.include doubler.spice
.include caparray.spice

.subckt badstep_core VIN VOUT VSS CLK
Xclockgen VIN VSS CLK PH1 PH2 clockgen
Xcaparray FLYA FLYB PH1 PH2 VSS caparray
Xdoubler VIN VOUT FLYA FLYB VSS doubler

* WIRE ESTIMATES
* driver to array edge, about 150 um of met2 at 0.1 fF/um each
Cwire_ph1 PH1 VSS 15f
Cwire_ph2 PH2 VSS 15f
* array to switch pair, about 100 um of met3
Cwire_flya FLYA VSS 10f
Cwire_flyb FLYB VSS 10f
* output strap to the pin
Cwire_vout VOUT VSS 10f
.ends badstep_core
