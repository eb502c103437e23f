* switched cascode gate switch well bias

* The combined library has no n-well to substrate diode, so it is taken from
* the ngspice folder with the multipliers of that folder's tt corner.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=0.98286
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult=0.98954
* kit models: tt sky130_fd_pr__model__parasitic__diode_ps2nw
.temp 27

* set geometry in um (the kit sets scale=1u)
.param wcas=100 wsw=5 wpair=1 lg=0.5 ext=0.5
.param nwarea={(wsw+2)*6} nwperim={2*(wsw+8)}

* drive the drain with a flat-topped class-F wave from 0.2 V to 6.9 V
VNOM vddnom 0 3.3
VF d3 d3h SIN(3.55 3.769 915e6 0 0 90)
VH d3h 0 SIN(0 -0.419 2745e6 0 0 90)
VIN gb 0 SIN(1.65 -1.65 915e6 0 0 90)

* place the lower device and the switched cascode
XMB s3 gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 l={lg} w={wcas} ad={wcas*ext} as={wcas*ext} pd={2*(wcas+ext)} ps={2*(wcas+ext)}
XM3 d3 g3 s3 s3 sky130_fd_pr__nfet_g5v0d10v5 l={lg} w={wcas} ad={wcas*ext} as={wcas*ext} pd={2*(wcas+ext)} ps={2*(wcas+ext)}

* place the switch to VDDNOM and its well pair
XSA g3 d3 vddnom nwa sky130_fd_pr__pfet_g5v0d10v5 l={lg} w={wsw} ad={wsw*ext} as={wsw*ext} pd={2*(wsw+ext)} ps={2*(wsw+ext)}
XPA1 nwa g3 vddnom nwa sky130_fd_pr__pfet_g5v0d10v5 l={lg} w={wpair} ad={wpair*ext} as={wpair*ext} pd={2*(wpair+ext)} ps={2*(wpair+ext)}
XPA2 nwa vddnom g3 nwa sky130_fd_pr__pfet_g5v0d10v5 l={lg} w={wpair} ad={wpair*ext} as={wpair*ext} pd={2*(wpair+ext)} ps={2*(wpair+ext)}
DWA 0 nwa sky130_fd_pr__model__parasitic__diode_ps2nw area={nwarea} pj={nwperim}

* place the switch to D3 and its well pair
XSB g3 vddnom d3 nwb sky130_fd_pr__pfet_g5v0d10v5 l={lg} w={wsw} ad={wsw*ext} as={wsw*ext} pd={2*(wsw+ext)} ps={2*(wsw+ext)}
XPB1 nwb d3 g3 nwb sky130_fd_pr__pfet_g5v0d10v5 l={lg} w={wpair} ad={wpair*ext} as={wpair*ext} pd={2*(wpair+ext)} ps={2*(wpair+ext)}
XPB2 nwb g3 d3 nwb sky130_fd_pr__pfet_g5v0d10v5 l={lg} w={wpair} ad={wpair*ext} as={wpair*ext} pd={2*(wpair+ext)} ps={2*(wpair+ext)}
DWB 0 nwb sky130_fd_pr__model__parasitic__diode_ps2nw area={nwarea} pj={nwperim}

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
  let j_sa_g3 = vecmax(v(g3)-v(nwa))
  let j_sa_vddnom = vecmax(v(vddnom)-v(nwa))
  let j_sb_g3 = vecmax(v(g3)-v(nwb))
  let j_sb_d3 = vecmax(v(d3)-v(nwb))

  * measure nfet body and well junctions
  let j_m3_drain = vecmax(v(s3)-v(d3))
  let j_mb_drain = vecmax(-v(s3))
  let j_nwa_sub = vecmax(-v(nwa))
  let j_nwb_sub = vecmax(-v(nwb))

  * take the largest forward bias
  let forward_v = j_sa_g3
  foreach name j_sa_vddnom j_sb_g3 j_sb_d3 j_m3_drain j_mb_drain j_nwa_sub j_nwb_sub
    let forward_v = (forward_v+$name+abs(forward_v-$name))/2
  end

  * take the largest pair voltage on each switch, body included
  let stress_sa = 0
  foreach first d3 g3 vddnom nwa
    foreach second d3 g3 vddnom nwa
      let pair = vecmax(abs(v($first)-v($second)))
      let stress_sa = (stress_sa+pair+abs(stress_sa-pair))/2
    end
  end
  let stress_sb = 0
  foreach first d3 g3 vddnom nwb
    foreach second d3 g3 vddnom nwb
      let pair = vecmax(abs(v($first)-v($second)))
      let stress_sb = (stress_sb+pair+abs(stress_sb-pair))/2
    end
  end
  let stress = (stress_sa+stress_sb+abs(stress_sa-stress_sb))/2

  * report
  let wsw = $width
  let nwa_max = vecmax(v(nwa))
  let nwa_min = vecmin(v(nwa))
  let nwb_max = vecmax(v(nwb))
  let nwb_min = vecmin(v(nwb))
  let g3_max = vecmax(v(g3))
  let g3_min = vecmin(v(g3))
  let s3_max = vecmax(v(s3))
  print wsw forward_v
  print j_sa_g3 j_sa_vddnom j_sb_g3 j_sb_d3
  print j_m3_drain j_mb_drain j_nwa_sub j_nwb_sub
  print nwa_max nwa_min nwb_max nwb_min g3_max g3_min s3_max
  print stress_sa stress_sb stress
  write switch_well_w{$width}.raw v(d3) v(g3) v(s3) v(nwa) v(nwb)
end
.endc
.end
