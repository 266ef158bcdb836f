spread: the trimmed gain's terms at one corner, every code
* ----------------------------------------------------------------------------
* spread.sp  replica residual and 3 GHz stage gains at each of the 32 codes
* ----------------------------------------------------------------------------
* Run by pelwideband.spread for the study of the trimmed spread (make spread).
* At each code, an operating point of the IP on the die bench, SWAP low:
*   residual_N      (VRP - VRN) - (VKP - VKN), what the comparator decides on;
*                   it rises with the code and crosses zero where the loop
*                   settles, gm_r RS = k
*   replica_gain_N  (VRP - VRN) / (VIP - VIN)
* then one AC point at 3 GHz from a 1 V source through 50 ohm into RFIN, RFOUT
* into 50 ohm: s21_N = 2 V(RFOUT) in dB, and the gains along the path in dB,
* gin_N V(G1)/V(RFIN), gs1_N V(D1)/V(G1), gcc_N V(G2)/V(D1), gs2_N
* V(D2)/V(G2), gout_N V(RFOUT)/V(D2).
*
* Written by the bench into the run folder:
*   preamble.inc  five .include lines: the corner's models ($SIGNOFF_HEADER),
*                 the cells ($SIGNOFF_NETLIST), the kit's standard cells,
*                 the analog top blocks/pelwideband.spice
*                 and the IP on its fixture, benches/die.inc
*   spread.inc    the run's numbers: .param code=0 temp_run=T lbond=L
* benches/fixed_code.inc is found through ngspice's sourcepath, which
* signoff's .spiceinit, copied into the run folder, sets to the project.

.include "preamble.inc"
.include "spread.inc"
.temp {temp_run}
.include "benches/fixed_code.inc"

V1    src   0 dc 0 ac 1
RS1   src   rfin 50
RL2   rfout 0 50

.control
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$code
  reset
  op
  let residual = (v(xip.vrp) - v(xip.vrn)) - (v(xip.vkp) - v(xip.vkn))
  let rgain = (v(xip.vrp) - v(xip.vrn)) / (v(xip.vip) - v(xip.vin))
  echo residual_$code = $&residual
  echo replica_gain_$code = $&rgain
  ac lin 1 3e9 3e9
  let s21 = db(2 * v(rfout))
  let gin = db(v(xip.g1) / v(rfin))
  let gs1 = db(v(xip.d1) / v(xip.g1))
  let gcc = db(v(xip.g2) / v(xip.d1))
  let gs2 = db(v(xip.d2) / v(xip.g2))
  let gout = db(v(rfout) / v(xip.d2))
  echo s21_$code = $&s21
  echo gin_$code = $&gin
  echo gs1_$code = $&gs1
  echo gcc_$code = $&gcc
  echo gs2_$code = $&gs2
  echo gout_$code = $&gout
end
.endc
.end
