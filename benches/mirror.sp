Bias mirror testbench

* IBIAS from a current source on VDDNOM that runs out of headroom near the rail
.param ibias_a=162u
vnom vddnom 0 {vdd}
ven en 0 {vdd}
bref vddnom iref i = {ibias_a}*(1-exp(-max(v(vddnom)-v(ibias),0)/0.05))
vref iref ibias 0
xdut ibias en bias vddnom 0 bias_mirror

* copy the bias onto a replica of the reference at M1's drain bias
vrep drep 0 1.0
xrep0 drep bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 ad=0.85 as=1.7 pd=5.34 ps=10.68
xrep1 drep bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 ad=0.85 as=1.7 pd=5.34 ps=10.68

.control
set num_threads=1

* measure the enabled mirror
op
let bias_v = v(bias)
let ibias_ua = i(vref)*1e6
let copy_error_pct = (-i(vrep)/i(vref) - 1)*100
echo "bias_v = $&bias_v"
echo "ibias_ua = $&ibias_ua"
echo "copy_error_pct = $&copy_error_pct"

* measure the disabled mirror with IBIAS still connected
alter ven dc = 0
op
let off_current_ua = -i(vnom)*1e6
let off_bias_v = v(bias)
echo "off_current_ua = $&off_current_ua"
echo "off_bias_v = $&off_bias_v"
.endc
.end
