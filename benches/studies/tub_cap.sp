Tub junction capacitance study
* kit models: tt
.temp 27

* set a square tub of 5000 um2
.param tub_side=70.7107
.param tub_area={tub_side*tub_side} tub_perim={4*tub_side}
.csparam tub_area={tub_area}
.csparam tub_perim={tub_perim}

* bias the p-well junction at 0, 3.3 and 6.6 V reverse
vpw0 dnpw0 0 dc 0 ac 1
vpw3 dnpw3 0 dc 3.3 ac 1
vpw6 dnpw6 0 dc 6.6 ac 1
xpw0 0 dnpw0 sky130_fd_pr__model__parasitic__diode_pw2dn area={tub_area} perim={tub_perim}
xpw3 0 dnpw3 sky130_fd_pr__model__parasitic__diode_pw2dn area={tub_area} perim={tub_perim}
xpw6 0 dnpw6 sky130_fd_pr__model__parasitic__diode_pw2dn area={tub_area} perim={tub_perim}

* bias the substrate junction the same way
vsub0 dnsub0 0 dc 0 ac 1
vsub3 dnsub3 0 dc 3.3 ac 1
vsub6 dnsub6 0 dc 6.6 ac 1
xsub0 0 dnsub0 sky130_fd_pr__model__parasitic__diode_ps2dn area={tub_area} perim={tub_perim}
xsub3 0 dnsub3 sky130_fd_pr__model__parasitic__diode_ps2dn area={tub_area} perim={tub_perim}
xsub6 0 dnsub6 sky130_fd_pr__model__parasitic__diode_ps2dn area={tub_area} perim={tub_perim}

* bias three nfets of 10 x 100 um at Vgs 3.3 V and Vds 1 V
* Each copy drives one terminal with AC and holds the others at AC ground.
.param fet_w=100 fet_ext=0.29
.param fet_ad={fet_w*fet_ext} fet_pd={2*(fet_w+fet_ext)}
vgg gg 0 dc 3.3 ac 1
vgd dg 0 dc 1
xg dg gg 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w={fet_w} m=10
+ ad={fet_ad} as={fet_ad} pd={fet_pd} ps={fet_pd}
vdg gd 0 dc 3.3
vdd dd 0 dc 1 ac 1
xd dd gd 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w={fet_w} m=10
+ ad={fet_ad} as={fet_ad} pd={fet_pd} ps={fet_pd}
vsg gs 0 dc 3.3
vsd ds 0 dc 1
vss ss 0 dc 0 ac 1
xs ds gs ss ss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w={fet_w} m=10
+ ad={fet_ad} as={fet_ad} pd={fet_pd} ps={fet_pd}

.control
set num_threads=1
echo "tub_cap: operating point"
op

* report the device capacitances from the operating point
let cgg_pf = @m.xg.msky130_fd_pr__nfet_g5v0d10v5[cgg]*1e12
let cgs_pf = (-@m.xg.msky130_fd_pr__nfet_g5v0d10v5[cgs] + @m.xg.msky130_fd_pr__nfet_g5v0d10v5[cgso])*1e12
let cgd_pf = (-@m.xg.msky130_fd_pr__nfet_g5v0d10v5[cgd] + @m.xg.msky130_fd_pr__nfet_g5v0d10v5[cgdo])*1e12
let cgso_pf = @m.xg.msky130_fd_pr__nfet_g5v0d10v5[cgso]*1e12
let cgdo_pf = @m.xg.msky130_fd_pr__nfet_g5v0d10v5[cgdo]*1e12
let cdb_pf = -@m.xg.msky130_fd_pr__nfet_g5v0d10v5[cdb]*1e12
let csb_pf = -@m.xg.msky130_fd_pr__nfet_g5v0d10v5[csb]*1e12
let capbd_pf = @m.xg.msky130_fd_pr__nfet_g5v0d10v5[capbd]*1e12
let capbs_pf = @m.xg.msky130_fd_pr__nfet_g5v0d10v5[capbs]*1e12
let id_ma = @m.xg.msky130_fd_pr__nfet_g5v0d10v5[id]*1e3
echo "fet_id_ma = $&id_ma"
echo "fet_cgg_intrinsic_pf = $&cgg_pf"
echo "fet_cgso_pf = $&cgso_pf"
echo "fet_cgdo_pf = $&cgdo_pf"
echo "fet_cgs_pf = $&cgs_pf"
echo "fet_cgd_pf = $&cgd_pf"
echo "fet_cdb_intrinsic_pf = $&cdb_pf"
echo "fet_csb_intrinsic_pf = $&csb_pf"
echo "fet_capbd_pf = $&capbd_pf"
echo "fet_capbs_pf = $&capbs_pf"

echo "tub_cap: ac at 915 MHz"
ac lin 1 915meg 915meg
let omega = 2*pi*915e6

* read each capacitance as -Im(I)/omega
let pw2dn_0v0_pf = -imag(i(vpw0))/omega*1e12
let pw2dn_3v3_pf = -imag(i(vpw3))/omega*1e12
let pw2dn_6v6_pf = -imag(i(vpw6))/omega*1e12
let ps2dn_0v0_pf = -imag(i(vsub0))/omega*1e12
let ps2dn_3v3_pf = -imag(i(vsub3))/omega*1e12
let ps2dn_6v6_pf = -imag(i(vsub6))/omega*1e12
let fet_gate_total_pf = -imag(i(vgg))/omega*1e12
let fet_drain_total_pf = -imag(i(vdd))/omega*1e12
let fet_source_body_total_pf = -imag(i(vss))/omega*1e12

* compute the hand values at 3.3 V from the model cards
let hand_pw2dn_pf = (3.824e-16*tub_area/(1+3.3/0.58758)^0.33982 + 3.743e-16*tub_perim/(1+3.3/0.5348)^0.23357)*1e12
let hand_ps2dn_pf = (7.743e-17*tub_area/(1+3.3/0.5348)^0.49 + 8.1664e-16*tub_perim/(1+3.3/0.5348)^0.20024)*1e12

* check both within 5 % of the hand values
let pw2dn_hand_ratio = pw2dn_3v3_pf/hand_pw2dn_pf
let ps2dn_hand_ratio = ps2dn_3v3_pf/hand_ps2dn_pf
let hand_check_ok = abs(pw2dn_hand_ratio - 1) lt 0.05 and abs(ps2dn_hand_ratio - 1) lt 0.05

echo "tub_area_um2 = $&tub_area"
echo "tub_perim_um = $&tub_perim"
echo "pw2dn_0v0_pf = $&pw2dn_0v0_pf"
echo "pw2dn_3v3_pf = $&pw2dn_3v3_pf"
echo "pw2dn_6v6_pf = $&pw2dn_6v6_pf"
echo "ps2dn_0v0_pf = $&ps2dn_0v0_pf"
echo "ps2dn_3v3_pf = $&ps2dn_3v3_pf"
echo "ps2dn_6v6_pf = $&ps2dn_6v6_pf"
echo "hand_pw2dn_3v3_pf = $&hand_pw2dn_pf"
echo "hand_ps2dn_3v3_pf = $&hand_ps2dn_pf"
echo "pw2dn_hand_ratio = $&pw2dn_hand_ratio"
echo "ps2dn_hand_ratio = $&ps2dn_hand_ratio"
echo "hand_check_ok = $&hand_check_ok"
echo "fet_gate_total_pf = $&fet_gate_total_pf"
echo "fet_drain_total_pf = $&fet_drain_total_pf"
echo "fet_source_body_total_pf = $&fet_source_body_total_pf"
.endc
.end
