model_grid: block runs of the model bench over temperature, supply and code
* ----------------------------------------------------------------------------
* model_grid.sp  block runs of the model bench over temperature, supply and code
* ----------------------------------------------------------------------------
* Run by pelwideband.modelbench in its run folder, at one corner's process.
* Written by the bench into the run folder:
*   preamble.inc  five .include lines: the corner's models ($SIGNOFF_HEADER),
*                 the cells ($SIGNOFF_NETLIST), the kit's standard cells,
*                 the analog top blocks/pelwideband.spice
*                 and the IP on its fixture, benches/die.inc
* Nothing else is generated. benches/fixed_code.inc is found through
* ngspice's sourcepath, which signoff's .spiceinit sets to the project.
*
* At each point of the grid (temperature x supply x code):
*   1. an operating point of the whole IP at that fixed code: the replica's
*      gain (VRP - VRN) / (VIP - VIN), the divider's k and the nodes (I0 comes
*      from benches/model_passives.sp at the same temperatures and supplies);
*   2. stage1 and stage2 alone, held at those node voltages through ideal bias
*      tees (1 H, 1 F): M1's current through S1's source, MT's through
*      stage1's VSS, M2's through stage2's VSS; an .sp at 2, 3 and 4 GHz of
*      stage1 as a 4-port (G1 D1 S1 PK1), stage2 as a 2-port (G2 D2) and one
*      of the top's MIMs (CB, CC and CO are one size) as a 2-port;
*   3. a .noise at 3 GHz of a second stage1 and stage2, gate held by the
*      bias source, drain into 1 ohm: the device columns give the channel
*      noise of M1 and M2.
* The grid's order is the bench's: temperature, then supply, then code.

.include "preamble.inc"

* ---- the IP at a fixed code: benches/fixed_code.inc, its code pins and
* supply then set by `alter` at each point (no re-parse)
.param code=0
.include "benches/fixed_code.inc"
Rin   rfin  0 50
Rout  rfout 0 50

* ---- stage1 as a 4-port: bias source, tee and port on each signal net -------
Vb1g  b1g 0 0
Lb1g  b1g s1g 1
Cb1g  s1g p1g 1
Vp1g  p1g 0 dc 0 ac 1 portnum 1 z0 50
Vb1d  b1d 0 0
Lb1d  b1d s1d 1
Cb1d  s1d p1d 1
Vp1d  p1d 0 dc 0 ac 1 portnum 2 z0 50
Vb1s  b1s 0 0
Lb1s  b1s s1s 1
Cb1s  s1s p1s 1
Vp1s  p1s 0 dc 0 ac 1 portnum 3 z0 50
Vb1p  b1p 0 0
Lb1p  b1p s1p 1
Cb1p  s1p p1p 1
Vp1p  p1p 0 dc 0 ac 1 portnum 4 z0 50
Vfb1  fb1 0 0
Vfit  fit 0 0
Vfip  fip 0 0
Vfin  fin 0 0
Vfdd  fdd 0 1.8
Vss1  ss1 0 0
Xs1   s1g s1s s1d fb1 fit fip fin s1rp s1rn s1p fdd ss1 stage1

* ---- stage2 as a 2-port; VC2 fed through 1 Mohm, held at RF by its own CC2 --
Vb2g  b2g 0 0
Lb2g  b2g s2g 1
Cb2g  s2g p2g 1
Vp2g  p2g 0 dc 0 ac 1 portnum 5 z0 50
Vb2d  b2d 0 0
Lb2d  b2d s2d 1
Cb2d  s2d p2d 1
Vp2d  p2d 0 dc 0 ac 1 portnum 6 z0 50
Vfb2  fb2 0 0
Vfc2  fc2 0 0
Rfc2  fc2 s2c 1meg
Vss2  ss2 0 0
Xs2   s2g s2d fb2 s2c fdd ss2 stage2

* ---- one of the top's MIMs as a 2-port ----------------------------------------
Vpma  pma 0 dc 0 ac 1 portnum 7 z0 50
Vpmb  pmb 0 dc 0 ac 1 portnum 8 z0 50
Xcm   pma pmb sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* ---- channel noise: copies with the drain into a noiseless 1 ohm ---------------
Ln1d  b1d n1d 1
Cn1d  n1d r1d 1
Rn1d  r1d 0 1 noisy=0
Xn1   b1g b1s n1d fb1 fit fip fin n1rp n1rn b1p fdd 0 stage1
Ln2d  b2d n2d 1
Cn2d  n2d r2d 1
Rn2d  r2d 0 1 noisy=0
Rfn2  fc2 n2c 1meg
Xn2   b2g n2d fb2 n2c fdd 0 stage2
Vni   ni 0 dc 0 ac 1
Rni   ni 0 1 noisy=0

.control
set wr_singlescale
set wr_vecnames
let n = 0
foreach tc -40 0 50 105
  option temp=$tc
  foreach supply 1.62 1.98
    alter vsup dc=$supply
    alter vfdd dc=$supply
    foreach code 4 12 20 28
      * code pins at the supply's levels
      let c4 = $supply * (floor($code / 16) - 2 * floor($code / 32))
      let c3 = $supply * (floor($code / 8) - 2 * floor($code / 16))
      let c2 = $supply * (floor($code / 4) - 2 * floor($code / 8))
      let c1 = $supply * (floor($code / 2) - 2 * floor($code / 4))
      let c0 = $supply * ($code - 2 * floor($code / 2))
      alter vt4 dc=$&c4
      alter vt3 dc=$&c3
      alter vt2 dc=$&c2
      alter vt1 dc=$&c1
      alter vt0 dc=$&c0

      * 1. the IP
      op
      echo grid_point = $&n
      echo grid_temp = $tc
      echo grid_vdd = $supply
      echo grid_code = $code
      let q = (v(xip.vrp) - v(xip.vrn)) / (v(xip.vip) - v(xip.vin))
      echo a_r = $&q
      let q = (v(xip.vkp) - v(xip.vkn)) / (v(xip.vip) - v(xip.vin))
      echo k_div = $&q
      let q = -i(vsup)
      echo i_sup = $&q
      let hg1 = v(xip.g1)
      let hd1 = v(xip.d1)
      let hs1 = v(xip.s1)
      let hpk = v(xip.pk1)
      let hb1 = v(xip.vb1)
      let hit = v(xip.itail)
      let hip = v(xip.vip)
      let hin = v(xip.vin)
      let hg2 = v(xip.g2)
      let hd2 = v(xip.d2)
      let hb2 = v(xip.vb2)
      let hc2 = v(xip.vc2)
      let hdd = v(vdd)
      echo v_g1 = $&hg1
      echo v_d1 = $&hd1
      echo v_s1 = $&hs1
      echo v_pk1 = $&hpk
      echo v_itail = $&hit
      echo v_g2 = $&hg2
      echo v_d2 = $&hd2
      echo v_vc2 = $&hc2

      * 2. the stages held at the IP's node voltages
      alter vb1g dc=$&hg1
      alter vb1d dc=$&hd1
      alter vb1s dc=$&hs1
      alter vb1p dc=$&hpk
      alter vfb1 dc=$&hb1
      alter vfit dc=$&hit
      alter vfip dc=$&hip
      alter vfin dc=$&hin
      alter vfdd dc=$&hdd
      alter vb2g dc=$&hg2
      alter vb2d dc=$&hd2
      alter vfb2 dc=$&hb2
      alter vfc2 dc=$&hc2
      op
      let q = i(vb1s)
      echo i_m1 = $&q
      let q = i(vss1)
      echo i_mt = $&q
      let q = i(vss2)
      echo i_m2 = $&q
      sp lin 3 2e9 4e9
      wrdata block_{$&n}.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4 S_5_5 S_5_6 S_6_5 S_6_6 S_7_7 S_7_8 S_8_7 S_8_8

      * 3. channel noise of M1 and M2
      noise v(n1d) vni lin 1 3e9 3e9 1
      wrdata noise1_{$&n}.dat all
      noise v(n2d) vni lin 1 3e9 3e9 1
      wrdata noise2_{$&n}.dat all
      let n = n + 1
    end
  end
end
.endc
.end
