gm/id characterisation of sg13_lv_nmos and sg13_lv_pmos
* make_tables.py rewrites the next two lines for the other corners, so keep their form
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27

* gate sweep, pmos gate mirrored below ground
vgn gn 0 0
egp gp 0 gn 0 -1

* drain biases
vdn15 dn15 0 0.15
vdn30 dn30 0 0.30
vdn60 dn60 0 0.60
vdp15 dp15 0 -0.15
vdp30 dp30 0 -0.30
vdp60 dp60 0 -0.60

* x<n|p><l in 10 nm>_<|vds| in 10 mV>, source and body grounded
xn013_15 dn15 gn 0 0 sg13_lv_nmos w=5u l=0.13u ng=1
xn013_30 dn30 gn 0 0 sg13_lv_nmos w=5u l=0.13u ng=1
xn013_60 dn60 gn 0 0 sg13_lv_nmos w=5u l=0.13u ng=1
xn018_15 dn15 gn 0 0 sg13_lv_nmos w=5u l=0.18u ng=1
xn018_30 dn30 gn 0 0 sg13_lv_nmos w=5u l=0.18u ng=1
xn018_60 dn60 gn 0 0 sg13_lv_nmos w=5u l=0.18u ng=1
xn026_15 dn15 gn 0 0 sg13_lv_nmos w=5u l=0.26u ng=1
xn026_30 dn30 gn 0 0 sg13_lv_nmos w=5u l=0.26u ng=1
xn026_60 dn60 gn 0 0 sg13_lv_nmos w=5u l=0.26u ng=1
xn036_15 dn15 gn 0 0 sg13_lv_nmos w=5u l=0.36u ng=1
xn036_30 dn30 gn 0 0 sg13_lv_nmos w=5u l=0.36u ng=1
xn036_60 dn60 gn 0 0 sg13_lv_nmos w=5u l=0.36u ng=1
xn050_15 dn15 gn 0 0 sg13_lv_nmos w=5u l=0.50u ng=1
xn050_30 dn30 gn 0 0 sg13_lv_nmos w=5u l=0.50u ng=1
xn050_60 dn60 gn 0 0 sg13_lv_nmos w=5u l=0.50u ng=1
xn075_15 dn15 gn 0 0 sg13_lv_nmos w=5u l=0.75u ng=1
xn075_30 dn30 gn 0 0 sg13_lv_nmos w=5u l=0.75u ng=1
xn075_60 dn60 gn 0 0 sg13_lv_nmos w=5u l=0.75u ng=1
xn100_15 dn15 gn 0 0 sg13_lv_nmos w=5u l=1.00u ng=1
xn100_30 dn30 gn 0 0 sg13_lv_nmos w=5u l=1.00u ng=1
xn100_60 dn60 gn 0 0 sg13_lv_nmos w=5u l=1.00u ng=1
xn200_15 dn15 gn 0 0 sg13_lv_nmos w=5u l=2.00u ng=1
xn200_30 dn30 gn 0 0 sg13_lv_nmos w=5u l=2.00u ng=1
xn200_60 dn60 gn 0 0 sg13_lv_nmos w=5u l=2.00u ng=1

xp013_15 dp15 gp 0 0 sg13_lv_pmos w=5u l=0.13u ng=1
xp013_30 dp30 gp 0 0 sg13_lv_pmos w=5u l=0.13u ng=1
xp013_60 dp60 gp 0 0 sg13_lv_pmos w=5u l=0.13u ng=1
xp018_15 dp15 gp 0 0 sg13_lv_pmos w=5u l=0.18u ng=1
xp018_30 dp30 gp 0 0 sg13_lv_pmos w=5u l=0.18u ng=1
xp018_60 dp60 gp 0 0 sg13_lv_pmos w=5u l=0.18u ng=1
xp026_15 dp15 gp 0 0 sg13_lv_pmos w=5u l=0.26u ng=1
xp026_30 dp30 gp 0 0 sg13_lv_pmos w=5u l=0.26u ng=1
xp026_60 dp60 gp 0 0 sg13_lv_pmos w=5u l=0.26u ng=1
xp036_15 dp15 gp 0 0 sg13_lv_pmos w=5u l=0.36u ng=1
xp036_30 dp30 gp 0 0 sg13_lv_pmos w=5u l=0.36u ng=1
xp036_60 dp60 gp 0 0 sg13_lv_pmos w=5u l=0.36u ng=1
xp050_15 dp15 gp 0 0 sg13_lv_pmos w=5u l=0.50u ng=1
xp050_30 dp30 gp 0 0 sg13_lv_pmos w=5u l=0.50u ng=1
xp050_60 dp60 gp 0 0 sg13_lv_pmos w=5u l=0.50u ng=1
xp075_15 dp15 gp 0 0 sg13_lv_pmos w=5u l=0.75u ng=1
xp075_30 dp30 gp 0 0 sg13_lv_pmos w=5u l=0.75u ng=1
xp075_60 dp60 gp 0 0 sg13_lv_pmos w=5u l=0.75u ng=1
xp100_15 dp15 gp 0 0 sg13_lv_pmos w=5u l=1.00u ng=1
xp100_30 dp30 gp 0 0 sg13_lv_pmos w=5u l=1.00u ng=1
xp100_60 dp60 gp 0 0 sg13_lv_pmos w=5u l=1.00u ng=1
xp200_15 dp15 gp 0 0 sg13_lv_pmos w=5u l=2.00u ng=1
xp200_30 dp30 gp 0 0 sg13_lv_pmos w=5u l=2.00u ng=1
xp200_60 dp60 gp 0 0 sg13_lv_pmos w=5u l=2.00u ng=1

* operating-point values are read from the psp instance inside each kit subcircuit,
* @n.<instance>.nsg13_lv_<n|p>mos[<name>], and must be saved before the sweep.
* psp103 reports cgg without the overlaps, so cgsol and cgdol are saved as well.
.control
foreach kind n p
  foreach l 013 018 026 036 050 075 100 200
    foreach v 15 30 60
      foreach q ids gm gds vdss cgg cgsol cgdol fug sid
        save @n.x{$kind}{$l}_{$v}.nsg13_lv_{$kind}mos[{$q}]
      end
    end
  end
end

dc vgn 0 1.2 5m

set wr_singlescale
set wr_vecnames
wrdata gmid.out all
.endc

.end
