* Bias current reference
.subckt bias vdd vss pd icp ivco ipre id2s

* threshold-difference core
Nnref m vg vss vss nmos_rvt nfin=16 l=42n asej={ja(16)} adej={jas(16)} psej={jp(16)} pdej={jps(16)} ; 0.6 uA a fin keeps the core in weak inversion
Nnrefc vg vg m vss nmos_slvt nfin=16 l=42n asej={jas(16)} adej={ja(16)} psej={jps(16)} pdej={jp(16)} ; self-cascode sets Nnref's drain to the 0.13 V the outputs see
Nndeg pg vg ds vss nmos_slvt nfin=20 l=42n asej={jas(20)} adej={ja(20)} psej={jps(20)} pdej={jp(20)} ; stacked pair acts as one 84 nm device with little drain-induced lowering
Nndegs ds vg sr vss nmos_slvt nfin=20 l=42n asej={ja(20)} adej={jas(20)} psej={jp(20)} pdej={jps(20)} ; 20 fins at twice the length of Nnref take PTAT off the step and flatten its drift
Rdeg sr vss {11.4k*res_scale}                   ; 114 mV over 11.4k gives 10 uA

* pmos mirror, self-cascoded
Npdiode pp pg vdd vdd pmos_rvt nfin=16 l=42n asej={ja(16)} adej={jas(16)} psej={jp(16)} pdej={jps(16)} ; rvt under slvt holds this drain 0.12 V below vdd
Npdiodec pg pg pp vdd pmos_slvt nfin=16 l=42n asej={jas(16)} adej={ja(16)} psej={jps(16)} pdej={jp(16)} ; slvt top of the self-cascode
Npcopy pc pg vdd vdd pmos_rvt nfin=16 l=42n asej={ja(16)} adej={jas(16)} psej={jp(16)} pdej={jps(16)} ; same drain voltage as Npdiode, so vdd moves neither
Npcopyc vg pg pc vdd pmos_slvt nfin=16 l=42n asej={jas(16)} adej={ja(16)} psej={jps(16)} pdej={jp(16)} ; absorbs the supply swing on vg's side

* start-up
Npsu x vg xs vdd pmos_rvt nfin=1 l=42n asej={jas(1)} adej={ja(1)} psej={jps(1)} pdej={jp(1)} ; weak pull-up, under 1.5 uA once vg is up
Nnsu x vg vss vss nmos_slvt nfin=4 l=42n asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} ; flips x near vg = 0.2 V, well under the operating vg
Nnkick pg x vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} ; tens of uA pull pg down while vg is low

* power-down
Nnpdg vg pd vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} ; holds vg at vss, only leakage to hold
Nnpdx x pd vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} ; keeps the kick off
Nppdx xs pd vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} ; cuts the start-up pull-up so power-down draws only leakage

* outputs, copies of the Nnref pair
Nnicp ai vg vss vss nmos_rvt nfin=16 l=42n asej={ja(16)} adej={jas(16)} psej={jp(16)} pdej={jps(16)} ; 1:1 with Nnref, 10 uA at each pin
Nnicpc icp vg ai vss nmos_slvt nfin=16 l=42n asej={jas(16)} adej={ja(16)} psej={jps(16)} pdej={jp(16)}
Nnivco av vg vss vss nmos_rvt nfin=16 l=42n asej={ja(16)} adej={jas(16)} psej={jp(16)} pdej={jps(16)}
Nnivcoc ivco vg av vss nmos_slvt nfin=16 l=42n asej={jas(16)} adej={ja(16)} psej={jps(16)} pdej={jp(16)}
Nnipre ap vg vss vss nmos_rvt nfin=16 l=42n asej={ja(16)} adej={jas(16)} psej={jp(16)} pdej={jps(16)}
Nniprec ipre vg ap vss nmos_slvt nfin=16 l=42n asej={jas(16)} adej={ja(16)} psej={jps(16)} pdej={jp(16)}
Nnid2s ad vg vss vss nmos_rvt nfin=16 l=42n asej={ja(16)} adej={jas(16)} psej={jp(16)} pdej={jps(16)}
Nnid2sc id2s vg ad vss nmos_slvt nfin=16 l=42n asej={jas(16)} adej={ja(16)} psej={jps(16)} pdej={jp(16)}

* wire load
Cvg vg vss {cw}
Cm m vss {cw}
Csr sr vss {cw}
Cds ds vss {cw}
Cpg pg vss {cw}
Cpp pp vss {cw}
Cpc pc vss {cw}
Cx x vss {cw}
Cxs xs vss {cw}
Cai ai vss {cw}
Cav av vss {cw}
Cap ap vss {cw}
Cad ad vss {cw}
Cicp icp vss {cw}
Civco ivco vss {cw}
Cipre ipre vss {cw}
Cid2s id2s vss {cw}
.ends bias
