* switched cascode gate switch wells tied to the gate

* The combined library has no n-well to substrate diode, so it is taken from
* the ngspice folder with the multipliers of that folder's tt corner.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=0.98286
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult=0.98954
* kit models: tt sky130_fd_pr__model__parasitic__diode_ps2nw
.temp 27

* set geometry in um (the kit sets scale=1u)
.param wcas=100 wsw=5 lg=0.5 ext=0.5
.param nwarea={(wsw+2)*6} nwperim={2*(wsw+8)}

* drive the drain with a flat-topped class-F wave from 0.2 V to 6.9 V
VNOM vddnom 0 3.3
VF d3 d3h SIN(3.55 3.769 915e6 0 0 90)
VH d3h 0 SIN(0 -0.419 2745e6 0 0 90)
VIN gb 0 SIN(1.65 -1.65 915e6 0 0 90)

* place the lower device and the switched cascode
XMB s3 gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 l={lg} w={wcas} ad={wcas*ext} as={wcas*ext} pd={2*(wcas+ext)} ps={2*(wcas+ext)}
XM3 d3 g3 s3 s3 sky130_fd_pr__nfet_g5v0d10v5 l={lg} w={wcas} ad={wcas*ext} as={wcas*ext} pd={2*(wcas+ext)} ps={2*(wcas+ext)}

* place both switches with their n-wells on the gate
XSA g3 d3 vddnom g3 sky130_fd_pr__pfet_g5v0d10v5 l={lg} w={wsw} ad={wsw*ext} as={wsw*ext} pd={2*(wsw+ext)} ps={2*(wsw+ext)}
XSB g3 vddnom d3 g3 sky130_fd_pr__pfet_g5v0d10v5 l={lg} w={wsw} ad={wsw*ext} as={wsw*ext} pd={2*(wsw+ext)} ps={2*(wsw+ext)}
DWA 0 g3 sky130_fd_pr__model__parasitic__diode_ps2nw area={nwarea} pj={nwperim}
DWB 0 g3 sky130_fd_pr__model__parasitic__diode_ps2nw area={nwarea} pj={nwperim}

.control
set num_threads=1
set rndseed=1
let period = 1/915e6
let tstep = period/200
let tstop = 20*period
let tstart = 15*period

foreach width 5 50
  alterparam wsw=$width
  reset
  echo "run: wsw $width um, 20 cycles, last 5 measured, 200 points a cycle"
  tran $&tstep $&tstop $&tstart $&tstep

  * measure p+ to n-well junctions
  let j_sa_vddnom = vecmax(v(vddnom)-v(g3))
  let j_sb_d3 = vecmax(v(d3)-v(g3))

  * measure nfet body and well junctions
  let j_m3_drain = vecmax(v(s3)-v(d3))
  let j_mb_drain = vecmax(-v(s3))
  let j_nw_sub = vecmax(-v(g3))

  * take the largest forward bias
  let forward_v = j_sa_vddnom
  foreach name j_sb_d3 j_m3_drain j_mb_drain j_nw_sub
    let forward_v = (forward_v+$name+abs(forward_v-$name))/2
  end

  * take the largest pair voltage on either switch, body included
  let stress = 0
  foreach first d3 g3 vddnom
    foreach second d3 g3 vddnom
      let pair = vecmax(abs(v($first)-v($second)))
      let stress = (stress+pair+abs(stress-pair))/2
    end
  end

  * report
  let wsw = $width
  let g3_max = vecmax(v(g3))
  let g3_min = vecmin(v(g3))
  let s3_max = vecmax(v(s3))
  print wsw forward_v
  print j_sa_vddnom j_sb_d3 j_m3_drain j_mb_drain j_nw_sub
  print g3_max g3_min s3_max stress
  write switch_well_alt_w{$width}.raw v(d3) v(g3) v(s3)
end
.endc
.end
