* Op-amp with known input-range figures, for the inrange bench tests
* core current from VDD: 10 uA at INP = 0.96 V, falling by core_slope per volt below it
* output current drawn from VDD too; tail 0.45 V below INP, pair drains at mirror_level and first_level
.param core_slope=0.5 mirror_level=0.70 first_level=0.75
.subckt opamp VDD VSS INP INN OUT IB
bcore VDD VSS i = 10u*(1 - core_slope*(0.96 - v(INP)))
bgain g1 VSS v = 2000*(v(INP) - v(INN))
vdrive g1 OUT 0
fout VDD VSS vdrive 1
btail tail VSS v = v(INP) - 0.45
bmirror mirror VSS v = mirror_level
bfirst first VSS v = first_level
rtail tail VSS 1meg
rmirror mirror VSS 1meg
rfirst first VSS 1meg
rib IB VSS 1meg
.ends
.include tests/cases/ideal_blocks.spice
