* ref_opamp: dac8_opamp in the closed reference loop (review R5, architecture 1b)
* At -40, -10, 27, 55 and 85 C (the corner's process and supply): DC gain, input error (INP - INN
* of the op-amp in the closed loop: systematic offset plus finite gain), its change over
* temperature, loop phase margin with the VBP load (Middlebrook's double injection at the
* op-amp output), and the least headroom beyond Vdsat of the op-amp's devices.
* Also the unit cell's headroom at V_OUT = 0.85 V with this VBP and VBC (architecture 2), the
* start-up comparator's margin V_A - V_TH in the right state, and the supply currents.
* CVBP: the array's gate capacitance, to VDD (the units' sources); the core's own gates are in.
.option method=gear
VDD vdd 0 DC {vdd}
* zero-volt sources split the supply current: reference (branches and start-up), op-amp
VDDB vdd vddb 0
VDDO vdd vddo 0
XBGR vddb 0 vbp vbc tb ta 0 dac8_bgr
XOP vddo 0 tbo ta opo 0 dac8_opamp
VOFF tbo tb DC 0 AC 0
* loop break for the phase margin: zero-volt source and current injection at the output
VLG vbp opo DC 0 AC 0
ILG 0 opo DC 0 AC 0
CVBP vbp vdd 3.5p
* one MSB unit as dac8_array draws it (16 sources M1, one cascode M2 of W = 4, its OUT switch
* on) with V_OUT = 0.85 V, a full scale 6 % above nominal (review R13)
XU1 us vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3.25 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2 ud vbc us vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU3 uo 0 ud vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
VU uo 0 0.85
.control
set num_threads=1
* op-amp devices that must stay saturated (XMBS* are the leak, in triode by design)
set devs = ( xmb1.msky130_fd_pr__nfet_01v8 xmb2.msky130_fd_pr__nfet_01v8 xmp1.msky130_fd_pr__pfet_01v8 xmp2.msky130_fd_pr__pfet_01v8 xmt.msky130_fd_pr__pfet_01v8 xm1.msky130_fd_pr__pfet_01v8_lvt xm2.msky130_fd_pr__pfet_01v8_lvt xm3.msky130_fd_pr__nfet_01v8 xm4.msky130_fd_pr__nfet_01v8 xm5.msky130_fd_pr__nfet_01v8 xm6.msky130_fd_pr__pfet_01v8 )
set gmin_ = 1000
set pmmin = 1000
set hmin = 10000
set emin = 1e9
set emax = -1e9
set ctemp = $temp
foreach t -40 -10 27 55 85
  option temp = $t
  op
  let e = (v(tb)-v(ta))*1e6
  echo in_err_{$t}_uv = "$&e"
  let x = min($emin,e)
  set emin = $&x
  let x = max($emax,e)
  set emax = $&x
  let h = 10000
  foreach d $devs
    let hd = (abs(@m.xop.{$d}[vds]) - abs(@m.xop.{$d}[vdsat]))*1000
    if hd < h
      set hdev = $d
    end
    let h = min(h,hd)
  end
  echo headroom_{$t}_mv = "$&h"
  echo "* least headroom at $t C: $hdev"
  let x = min($hmin,h)
  set hmin = $&x
  let x = (v(xbgr.a)-v(xbgr.vth))*1000
  echo startup_margin_{$t}_mv = "$&x"
  let x = v(vbp)
  echo vbp_{$t} = "$&x"
  let x = v(vbc)
  echo vbc_{$t} = "$&x"
  * DC gain: the op-amp's own input difference in the closed loop
  alter @voff[acmag] = 1
  ac dec 5 0.1 1
  let g = db(v(opo)/(v(tbo)-v(ta)))
  let g0 = g[0]
  echo gain_{$t}_db = "$&g0"
  let x = min($gmin_,g0)
  set gmin_ = $&x
  alter @voff[acmag] = 0
  * loop gain, Middlebrook: voltage injection, then current injection
  alter @vlg[acmag] = 1
  ac dec 20 10 100meg
  let tv = -v(opo)/v(vbp)
  set pv = $curplot
  alter @vlg[acmag] = 0
  alter @ilg[acmag] = 1
  ac dec 20 10 100meg
  let fwd = -i(vlg)
  let ti = (1-fwd)/fwd
  let tl = ({$pv}.tv*ti-1)/({$pv}.tv+ti+2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  alter @ilg[acmag] = 0
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph at=fu
  let pm = 180+phu
  let fk = fu/1e3
  echo ugf_{$t}_khz = "$&fk"
  echo pm_{$t}_deg = "$&pm"
  let x = min($pmmin,pm)
  set pmmin = $&x
end
option temp = $ctemp
op
let x = (v(tb)-v(ta))*1e6
echo in_err_uv = "$&x"
let x = abs(@m.xu1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu1.msky130_fd_pr__pfet_01v8[vdsat])
let x = x*1000
echo unit_m1_margin_mv = "$&x"
let x = abs(@m.xu2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu2.msky130_fd_pr__pfet_01v8[vdsat])
let x = x*1000
echo unit_m2_margin_mv = "$&x"
* the switch is on (triode): its drop, and how far it stays from saturating (V_DSsat - V_SD)
let x = (v(ud)-v(uo))*1000
echo unit_sw_drop_mv = "$&x"
let x = (abs(@m.xu3.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - abs(@m.xu3.msky130_fd_pr__pfet_01v8_lvt[vds]))*1000
echo unit_sw_margin_mv = "$&x"
let x = v(vbp)
echo vbp = "$&x"
* the VBC sink (XMCN2) beyond V_DSsat: VBC sits I_C*R_C below the replica of M1
let x = (@m.xbgr.xmcn2.msky130_fd_pr__nfet_01v8[vds] - @m.xbgr.xmcn2.msky130_fd_pr__nfet_01v8[vdsat])*1000
echo vbc_sink_margin_mv = "$&x"
let x = v(vbc)
echo vbc = "$&x"
* currents at the corner's temperature: op-amp; start-up (its always-on sources and the
* injector); reference branches = the rest of dac8_bgr's supply
let x = i(vddo)*1e6
echo opamp_ua = "$&x"
let su = abs(@m.xbgr.xsu1c.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbgr.xsu2c.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbgr.xsu3c.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbgr.xsj.msky130_fd_pr__pfet_01v8[id])
let x = su*1e6
echo startup_ua = "$&x"
let x = (i(vddb)-su)*1e6
echo branches_ua = "$&x"
let h = 10000
foreach d $devs
  let hd = (abs(@m.xop.{$d}[vds]) - abs(@m.xop.{$d}[vdsat]))*1000
  let h = min(h,hd)
end
echo headroom_mv = "$&h"
echo gain_min_db = "$gmin_"
echo pm_min_deg = "$pmmin"
echo headroom_min_mv = "$hmin"
let x = $emax - $emin
echo in_err_change_uv = "$&x"
let x = max(abs($emax),abs($emin))
echo in_err_max_uv = "$&x"
.endc
.end
