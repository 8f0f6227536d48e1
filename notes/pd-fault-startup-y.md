# Power-down: the start-up's Y left unforced is a fault no row can see

**Seen.** The planted slip of the start-up's Y left unforced in power-down
(tests/cases/fault_startup_y_unforced.patch: XPY not drawn) leaves `pd_current` where it
was: 0.00185 uA with it against 0.00189 uA without, CLK running, tt (`signoff sim
signoff/dac8.toml pd_current --corner tt --samples 0` on a copy with the patch applied and on
c907829, 2026-12-23). Before the latch row was made static the same comparison gave
1.8815 against 1.8816 uA at tt and equal figures at ss_cold, ss_hot and ff_hot.

**Cause.** In power-down the injector's source is cut by XPJ, the start-up comparator's
tail and the always-on sources are off, and X is held low, so nothing connects to Y but
the gate of XSJ, whose source is open. Y's level moves no current, and a row on the supply
current cannot tell whether it is forced. The redundancy is the point of the power-down
devices (review R21), and removing XPJ to make the fault visible would weaken the design.

**Action.** The patch stays under tests/cases/ and the miss is listed in signoff/pending.
The power-down's circuit fault in CI is `pd_xmcf_uncut` (XMCF's drain switch not drawn,
so VBP held at VSS drives it at full V_SG into NF, which the power-down holds low): 54.7 uA
at tt against the row's 0.5 uA (the same run on a patched copy).
