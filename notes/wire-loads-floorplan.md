# Estimated wire loads of the undrawn blocks

The schematics of `dac8_subdac`, `dac8_drv` and `dac8_cmp` carry their long nets' wire
capacitance as plain capacitors, at 0.1 fF/µm (met1 to met3 over the substrate), until each
block is drawn and extracted. `dac8_loads` is drawn, and the wire from the array's pins to
its heads, which no block's extraction holds, sits in `dac8_core` until the core is drawn. The lengths come from the planned
placement below, and each piece of a net belongs to the block named in the table.

The array (73.5 × 107.7 µm) has its switch row and its pins on the bottom edge. The latch
row runs under the switch row, the same width. The loads, laid out from R1's width, sit to
the right of the latch row. The sub-DAC is beside the grid above the loads, and the
comparator beyond the sub-DAC, so CALA and CALB run from the array's pins to the loads and
on past the sub-DAC to the comparator as a pair. The logic (about 30,700 µm² of cells in
the 73,165 µm² die) lies on the far side of the latch row, about 100 µm from its inputs.

| Net | Piece | Length | Load | Block |
|---|---|---|---|---|
| OUT, DUMP | array pins to the loads | 50 µm | 5 fF each | dac8_core (the loads are drawn) |
| CALA, CALB | array pins to the loads | 55 µm | 5.5 fF each | dac8_core (the loads are drawn) |
| CALA, CALB | past the sub-DAC | 30 µm | 3 fF each | dac8_subdac |
| DUMP | sub-DAC tap back to the loads | 30 µm | 3 fF | dac8_subdac |
| CALA, CALB | last stretch to the comparator | 20 µm | 2 fF each | dac8_cmp |
| CLK | logic to the latch row | 100 µm | 10 fF | dac8_drv |
| CK, CKB | along the latch row | 75 µm | 7.5 fF each | dac8_drv |
| CLK | branch to the comparator | 100 µm | 10 fF | dac8_cmp |
| CMP_EN, CMP_OUT | comparator to the logic | 100 µm | 10 fF each | dac8_cmp |
| ROUTE[39:0], SUB[4:0] | logic to the latch row | 100 µm | 10 fF each | dac8_drv |
| switch lines of the units | latch row to the switch row | 15 µm | 1.5 fF each | dac8_drv |
| switch lines of the sub-DAC | latch row to the sub-DAC | 50 µm | 5 fF each | dac8_drv |

Each CAL node carries 10.5 fF of wire in all. VBP and VBC, from the reference to the
array's gate grid and the sub-DAC, are not in these blocks and carry no estimate yet.
