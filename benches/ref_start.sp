* ref_start: dac8 reference start-up and operating point with a +-3 sigma op-amp offset (review R4)
* dac8_bgr + dac8_opamp as in dac8_core, 3.5 pF on VBP (the array's gates, so to VDD, their
* sources; to ground it settles as fast: 3.9 us at ss_cold). VOFF sits in series
* with the op-amp's INP: +-3 sigma of the op-amp's whole input-referred offset in the loop,
* sigma = 1.45 mV (input pair 0.84 mV, load mirror 1.1 mV: notes/ref-full-scale-mismatch.md;
* the first cut took the pair's 0.681 mV alone).
* The right state for an offset is reached by continuation (.dc of VOFF from the offset-free
* .op); each case is compared with it: .op without nodesets, VDD ramps of 1 us and 100 us.
* (A +-3 sigma offset itself moves the right state by a few %: printed as offset_shift_*_pct.)
* PROBE: 32 unit sources (M1 W=1 L=3.25) and their cascode (M2 W=1 L=1, 8 of them) into 0.7 V, a copy of a reference branch.
.option method=gear
.param tramp=1u
* s3 (control block) = 3 sigma = 4.35 mV

VDD vdd 0 DC {vdd} PWL(0 0 {tramp} {vdd})
XBGR vdd 0 vbp vbc tb ta 0 dac8_bgr
XOP vdd 0 tbo ta vbp 0 dac8_opamp
VOFF tbo tb DC 0
CVBP vbp vdd 3.5p
XP1 ps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3.25 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 pd vbc ps vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
VP pd 0 0.7
.save v(vbp) v(vdd) i(vp) @m.xbgr.xsj.msky130_fd_pr__pfet_01v8[id]
.control
set num_threads=1
set s3 = 4.35m
set s3s = 0.435m
* offset-free .op, and the right states for +-3 sigma by continuation
op
let x = i(vp)*1e6
echo i_ref_ua = "$&x"
set i0 = $&i(vp)
dc voff 0 $s3 $s3s
let x = i(vp)[length(i(vp))-1]
set ipos = $&x
let x = v(vbp)[length(v(vbp))-1]
set vpos = $&x
dc voff 0 -$s3 -$s3s
let x = i(vp)[length(i(vp))-1]
set ineg = $&x
let x = v(vbp)[length(v(vbp))-1]
set vneg = $&x
let x = ($ipos - $i0)/$i0*100
echo offset_shift_pos_pct = "$&x"
let x = ($ineg - $i0)/$i0*100
echo offset_shift_neg_pct = "$&x"
set emax = 0
set kmax = 0
* .op without nodesets at +-3 sigma
foreach sg 1 -1
  if $sg > 0
    set nm = pos
    alter voff dc = $s3
    set ir = $ipos
    set vr = $vpos
  else
    set nm = neg
    alter voff dc = -$s3
    set ir = $ineg
    set vr = $vneg
  end
  op
  let e1 = abs(i(vp) - $ir)/$ir*100
  let e2 = abs(v(vbp) - $vr)/$vr*100
  let k = abs(@m.xbgr.xsj.msky130_fd_pr__pfet_01v8[id])/i(vp)*100
  echo op_{$nm}_i_err_pct = "$&e1"
  echo op_{$nm}_vbp_err_pct = "$&e2"
  echo op_{$nm}_startup_pct = "$&k"
  let x = max($emax,max(e1,e2))
  set emax = $&x
  let x = max($kmax,k)
  set kmax = $&x
end
* VDD ramps: 1 us (settling measured) and 100 us, both offset signs
set tset = 0
foreach tr 1 100
  alterparam tramp = {$tr}u
  reset
  foreach sg 1 -1
    if $sg > 0
      set nm = pos
      alter voff dc = $s3
      set ir = $ipos
      set vr = $vpos
    else
      set nm = neg
      alter voff dc = -$s3
      set ir = $ineg
      set vr = $vneg
    end
    if $tr < 5
      tran 10n 30u 0 20n
    else
      tran 50n 160u 0 50n
    end
    let n = length(time)-1
    let e1 = abs(i(vp)[n] - $ir)/$ir*100
    let e2 = abs(v(vbp)[n] - $vr)/$vr*100
    let k = abs(@m.xbgr.xsj.msky130_fd_pr__pfet_01v8[id][n])/i(vp)[n]*100
    echo tran_{$tr}us_{$nm}_i_err_pct = "$&e1"
    echo tran_{$tr}us_{$nm}_vbp_err_pct = "$&e2"
    echo tran_{$tr}us_{$nm}_startup_pct = "$&k"
    let x = max($emax,max(e1,e2))
    set emax = $&x
    let x = max($kmax,k)
    set kmax = $&x
    if $tr < 5
      * the last instant VBP is outside 0.1 % of the right state, counted from VDD = 1.62 V
      let bad = abs(v(vbp) - $vr)/$vr gt 1e-3
      let tlast = vecmax(bad*time)
      let t162 = 1e-6*1.62/v(vdd)[n]
      let ts = (tlast-t162)*1e6
      echo settle_{$nm}_us = "$&ts"
      let x = max($tset,ts)
      set tset = $&x
    end
  end
end
echo state_err_pct = "$emax"
echo startup_leak_pct = "$kmax"
echo settle_us = "$tset"
.endc
.end
