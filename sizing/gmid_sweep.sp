gm/ID and intrinsic gain of sg13_lv devices against current density
.lib cornerMOSlv.lib mos_tt

* nMOS, source at ground, VDS 0.3 V
vgn gn 0 0
vdn dn 0 0.3
xnh dn gn 0 0 sg13_lv_nmos w=10u l=0.5u
xn1  dn gn 0 0 sg13_lv_nmos w=10u l=1u
xn2  dn gn 0 0 sg13_lv_nmos w=10u l=2u
xn4  dn gn 0 0 sg13_lv_nmos w=10u l=4u
xn8  dn gn 0 0 sg13_lv_nmos w=10u l=8u

* pMOS, source and well at 1.2 V, VSD 0.3 V
vsp sp 0 1.2
vgp gp 0 1.2
vdp dp 0 0.9
xph dp gp sp sp sg13_lv_pmos w=10u l=0.5u
xp1  dp gp sp sp sg13_lv_pmos w=10u l=1u
xp2  dp gp sp sp sg13_lv_pmos w=10u l=2u
xp4  dp gp sp sp sg13_lv_pmos w=10u l=4u
xp8  dp gp sp sp sg13_lv_pmos w=10u l=8u

.control
set num_threads=1
let lengths = (0.5, 1, 2, 4, 8)
set names = ( h 1 2 4 8 )

* NMOS TABLE
save all @n.xnh.nsg13_lv_nmos[gm] @n.xnh.nsg13_lv_nmos[gds] @n.xnh.nsg13_lv_nmos[ids]
save @n.xn1.nsg13_lv_nmos[gm] @n.xn1.nsg13_lv_nmos[gds] @n.xn1.nsg13_lv_nmos[ids]
save @n.xn2.nsg13_lv_nmos[gm] @n.xn2.nsg13_lv_nmos[gds] @n.xn2.nsg13_lv_nmos[ids]
save @n.xn4.nsg13_lv_nmos[gm] @n.xn4.nsg13_lv_nmos[gds] @n.xn4.nsg13_lv_nmos[ids]
save @n.xn8.nsg13_lv_nmos[gm] @n.xn8.nsg13_lv_nmos[gds] @n.xn8.nsg13_lv_nmos[ids]
save @n.xph.nsg13_lv_pmos[gm] @n.xph.nsg13_lv_pmos[gds] @n.xph.nsg13_lv_pmos[ids]
save @n.xp1.nsg13_lv_pmos[gm] @n.xp1.nsg13_lv_pmos[gds] @n.xp1.nsg13_lv_pmos[ids]
save @n.xp2.nsg13_lv_pmos[gm] @n.xp2.nsg13_lv_pmos[gds] @n.xp2.nsg13_lv_pmos[ids]
save @n.xp4.nsg13_lv_pmos[gm] @n.xp4.nsg13_lv_pmos[gds] @n.xp4.nsg13_lv_pmos[ids]
save @n.xp8.nsg13_lv_pmos[gm] @n.xp8.nsg13_lv_pmos[gds] @n.xp8.nsg13_lv_pmos[ids]
dc vgn 0.05 0.8 0.005 vgp 0.4 0.4 1
foreach n $names
  let lval = 0.5
  if $n = 1
    let lval = 1
  end
  if $n = 2
    let lval = 2
  end
  if $n = 4
    let lval = 4
  end
  if $n = 8
    let lval = 8
  end
  let id = abs(@n.xn{$n}.nsg13_lv_nmos[ids])
  let jd = id/(10/lval)
  let gmid = @n.xn{$n}.nsg13_lv_nmos[gm]/id
  let av = @n.xn{$n}.nsg13_lv_nmos[gm]/@n.xn{$n}.nsg13_lv_nmos[gds]
  wrdata nmos_l{$n}.txt jd gmid av
end
dc vgp 1.15 0.4 -0.005 vgn 0.4 0.4 1
foreach n $names
  let lval = 0.5
  if $n = 1
    let lval = 1
  end
  if $n = 2
    let lval = 2
  end
  if $n = 4
    let lval = 4
  end
  if $n = 8
    let lval = 8
  end
  let id = abs(@n.xp{$n}.nsg13_lv_pmos[ids])
  let jd = id/(10/lval)
  let gmid = abs(@n.xp{$n}.nsg13_lv_pmos[gm])/id
  let av = abs(@n.xp{$n}.nsg13_lv_pmos[gm]/@n.xp{$n}.nsg13_lv_pmos[gds])
  wrdata pmos_l{$n}.txt jd gmid av
end
.endc
.end
