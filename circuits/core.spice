* Badstep core: clock generator, doubler and flying capacitors (the drawn block)
.include clockgen.spice
.include doubler.spice
.include caparray.spice

.subckt badstep_core VIN VOUT VSS CLK PH1 PH2
Xclockgen VIN VSS CLK PH1 PH2 clockgen
Xcaparray FLYA FLYB PH1 PH2 caparray
Xdoubler VIN VOUT FLYA FLYB doubler

.ends badstep_core
