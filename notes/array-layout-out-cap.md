# dac8_array layout: the first switch row put 50 fF of wiring on OUT

**Seen.** The first cut of `layout/array.py` passed DRC and LVS, but its OUT node was far
over the schematic's: `array_nodes` (OUT at 0.8 V, every unit on, Im(Y)/omega at 1 MHz, tt)
read 145 fF extracted against 91 on the schematic, CALA 32 and CALB 34 fF against 6. One
slot a unit, 3.9 um wide, 78 um of buses: each unit's NU ran in met1 from the cascode down
across all four met2 buses to two switch middles (2.1 fF of wiring a unit, 40 fF in all), the
single-finger cascode put a 4 x 0.29 um drain on NU, and the buses, 0.3 um apart, coupled
OUT to CALB by 10.5 fF and to DUMP by 7.5 fF.

**Cause.** Every NU is tied to OUT through its on switch, so NU wiring counts on OUT as much as
the OUT bus does, and NU crossing the buses coupled it to each of them.

**Fix.**
- Cascode as two fingers about one drain where W >= 0.84 um (the 15 MSB units, the 8 and
  the 4): drain junction 0.58 um^2 and 4.6 um instead of 1.16 and 8.6.
- Switches in half-strips A = CALA|SWA|NU|SWB|CALB and B = DUMP|SWD|NU|SWO|OUT right under the
  cascode, mirrored so that neighbours share their OUT and CALA or CALB regions: half the OUT
  junctions, a row of 3.25 um a unit, 65 um of bus.
- NU in li only: the cascode's drain column down to a join over the two switch middles, above
  the strips; the outer regions go down to the buses, so NU crosses no bus. The drain column
  takes only its two lowest cuts, and the two fingers each have their own VBC head, so that
  little li runs beside the VBC poly (NU to VBC 0.27 -> 0.14 fF a unit).
- Buses 0.8 um apart, OUT nearest the strips; the mirror pattern changes at unit 6 so that
  CALA and CALB each sit beside a DUMP line at half the strip gaps (CALB 28.5 fF against CALA
  19.2 before that).
- A met1 VDD plate over each row pair's gates, under the NS tracks: NS to VBP 7.3 -> about
  1.2 fF a unit (see below).

**Figures after** (`signoff run signoff/array.toml`, build/signoff/array): `array_nodes` out_ff
71.6 fF at tt (schematic 68.9), 43.7 ss_cold, 77.8 ff_hot; cala_ff and calb_ff 20.7 to 21.4 fF
at every corner (about 6 on the schematic); wiring on OUT 11.3 fF, on each NU 0.5 to 0.6 fF.

**Also met: the OUT figure depends on the reference's bias impedance.** `array_nodes` first took
VBC from an ideal 0.34 V source off the replica's diode node, which is no AC ground at 1 MHz;
it now holds VBP and VBC with 1 uF, so it gives the node's own capacitance. The
`array_dc` bench (the reference biasing the array, same 1 MHz measure) reads more, because OUT
moves VBC through the cascodes' gate overlap and NU wiring (VBC gain 0.7 to 1.4 % of V(OUT)),
NS follows VBC, and NS couples to VBP, whose motion is a real current change of all 255
cells (gm about 0.6 mS: 0.03 % of V(OUT) on VBP is as much current as 100 fF at 1 MHz).
On the extracted array, scratch runs of `array_dc`'s deck: 88.6 fF tt, 56.4 ss_cold, 104.0
ss_hot, 94.3 ff_hot (schematic 81.9, 48.2, 96.9, 88.1); at 100 kHz 74 to 81 fF. With 2 pF from
VBC to VDD added in the deck as a probe, ss_hot read 85.8 fF extracted (83.0 schematic): a
stiffer VBC in dac8_bgr is what would bring ss_hot under 100 fF; the layout alone cannot.
