analysis_bench: the analysis stage on resistive stand-ins, 45 cycles at 915 MHz

.global sub_tub
.include analysis_stage.spice
.include analysis_stubs.spice

* RF drive, supplies and the 25 ohm load
vrfin rfin 0 sin(0.8 0.5 915meg)
vvddnom vddnom 0 3.3
vvddh vddh 0 4
ven bias_en 0 1
ribias ibias 0 10k
vdrv drv 0 sin(0 3 915meg)
rdrv drv out 20
rfeed vddh out 50
cblock out load 1n
rload load 0 25
xdut rfin out vddnom bias_en ibias 0 analysis_stage
vsubtie sub_tub 0 0

.control
set num_threads=1
tran 10p 49.18033n
write analysis_bench.raw
set filetype=ascii
write analysis_bench_ascii.raw
.endc
.end
