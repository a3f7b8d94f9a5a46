* ----------------------------------------------------------------------------
* decode.sp   Every code, forced and not, in both phases
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies
* ============================================================================
vdd   vdd   0  {vdd}
vss   vss   0  0
vrp   vrefp 0  {vrefp}
vrn   vrefn 0  {vrefn}

* ============================================================================
* Codes
* ============================================================================
* One state every 30 ns. States 0 to 7 run the comparator code through 0 to 7
* with the forced inputs at its complement, states 8 to 15 force the
* complement, so a wrong mux select flips every bit.
vk2   src_k2  0 pulse(0 {vdd} 30n  0.2n 0.2n 29.8n  60n)
vk1   src_k1  0 pulse(0 {vdd} 60n  0.2n 0.2n 59.8n  120n)
vdo   src_do  0 pulse(0 {vdd} 120n 0.2n 0.2n 119.8n 240n)
vfk2  src_fk2 0 pulse({vdd} 0 30n  0.2n 0.2n 29.8n  60n)
vfk1  src_fk1 0 pulse({vdd} 0 60n  0.2n 0.2n 59.8n  120n)
vfdo  src_fdo 0 pulse({vdd} 0 120n 0.2n 0.2n 119.8n 240n)
vfen  src_fen 0 pulse(0 {vdd} 240n 0.2n 0.2n 400n   1u)
rk2   src_k2  k2       50
rk1   src_k1  k1       50
rdo   src_do  do       50
rfk2  src_fk2 fk2      50
rfk1  src_fk1 fk1      50
rfdo  src_fdo fdo      50
rfen  src_fen force_en 50

* ============================================================================
* Phases
* ============================================================================
* ph_x high for the first 10 ns of a state, ph_h from 10.4 to 29.6 ns. The
* 0.4 ns gaps are the shortest the clock generator may give.
vphx  src_phx 0 pulse({vdd} 0 10n   0.1n 0.1n 19.8n 30n)
vphh  src_phh 0 pulse(0 {vdd} 10.4n 0.1n 0.1n 19.1n 30n)
rphx  src_phx ph_x 50
rphh  src_phh ph_h 50

* ============================================================================
* Decode and its loads
* ============================================================================
xdec  do k1 k2 force_en fdo fk1 fk2 ph_h ph_x dout2 dout1 dout0
+     gsp_p gsp_n gsn_p gsn_n ghp_p ghp_n ghn_p ghn_n vdd vss havris_decode
cd2   dout2 vss 50f
cd1   dout1 vss 50f
cd0   dout0 vss 50f

* capdac idle apart from its reference switches
xdac  vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefn vss vss vdd
+     ph_h gsp_p gsp_n gsn_p gsn_n ghp_p ghp_n ghn_p ghn_n vdd vss havris_capdac

.control
save v(dout2) v(dout1) v(dout0) v(gsp_p) v(gsp_n) v(gsn_p) v(gsn_n)
+    v(ghp_p) v(ghp_n) v(ghn_p) v(ghn_n) v(vdd) v(vrefp) v(vrefn)
tran 0.1n 480n 0 0.05n

let supply = vecmax(v(vdd))
let high   = 0.9*supply
let low    = 0.1*supply
let errors = 0

* ============================================================================
* Level checks
* ============================================================================
set nodes = ( dout2 dout1 dout0 gsp_p gsp_n gsn_p gsn_n ghp_p ghp_n ghn_p ghn_n )
let n = 0
while n < 16
  let forced = floor(n/8)
  let code   = n - 8*forced
  let bit_do = floor(code/4)
  let bit_k1 = floor(code/2) - 2*bit_do
  let bit_k2 = code - 2*floor(code/2)
  if forced = 1
    let bit_do = 1 - bit_do
    let bit_k1 = 1 - bit_k1
    let bit_k2 = 1 - bit_k2
  end
  let s1 = bit_do
  let s2 = bit_do*bit_k1 + (1 - bit_do)*bit_k2

  * ph_x: C_H PMOS on, all else off; then hold
  let want_x = vector(11)
  let want_x[0] = bit_k1
  let want_x[1] = bit_do
  let want_x[2] = bit_k2
  let want_x[3] = 1
  let want_x[4] = 0
  let want_x[5] = 1
  let want_x[6] = 0
  let want_x[7] = 0
  let want_x[8] = 0
  let want_x[9] = 0
  let want_x[10] = 0
  let want_h = want_x
  let want_h[3] = 1 - s1
  let want_h[4] = 1 - s1
  let want_h[5] = s1
  let want_h[6] = s1
  let want_h[7] = 1 - s2
  let want_h[8] = 1 - s2
  let want_h[9] = s2
  let want_h[10] = s2

  let t_x = n*30e-9 + 9e-9
  let t_h = n*30e-9 + 28e-9
  let j = 0
  while j < 11
    set k = "$&j"
    let idx = j + 1
    set kk = "$&idx"
    meas tran level_x find v($nodes[$kk]) at=$&t_x
    meas tran level_h find v($nodes[$kk]) at=$&t_h
    let wx = want_x[j]
    let wh = want_h[j]
    let bad = (wx*(level_x lt high) + (1 - wx)*(level_x gt low))
    let bad = bad + (wh*(level_h lt high) + (1 - wh)*(level_h gt low))
    if bad > 0
      echo "state $&n node $nodes[$kk] ph_x $&level_x want $&wx hold $&level_h want $&wh"
    end
    let errors = errors + bad
    let j = j + 1
  end
  let n = n + 1
end

* ============================================================================
* C_H break before make
* ============================================================================
* Time during which both switches of one C_H bottom conduct, each counted on
* from a gate 0.3 V past its source.
let on_p   = vecmax(v(vrefp)) - 0.3
let on_n   = vecmin(v(vrefn)) + 0.3
let both_p = (v(ghp_p) lt on_p) * (v(ghp_n) gt on_n)
let both_n = (v(ghn_p) lt on_p) * (v(ghn_n) gt on_n)
meas tran overlap_p integ both_p from=1n to=479n
meas tran overlap_n integ both_n from=1n to=479n
let overlap = (overlap_p + overlap_n)*1e9

echo "decode_errors = $&errors"
echo "decode_ch_overlap_ns = $&overlap"
.endc

.end
