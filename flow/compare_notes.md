## Why the numbers are what they are

**Inverters and buffers.** Same circuits as the kit's, on a 7-track row: every transistor has the
row's full Activ, Wn = 0.64 µm and Wp = 0.82 µm against the kit's 0.74 / 1.12 µm, so our x1 cells
drive less current into the same load and are somewhat slower at 10 fF, while their smaller gates
draw less energy per cycle. Area follows the row height: the same width in sites times
2.94 / 3.78 = 0.78.

**XOR2 / XNOR2 / half adder.** The static XOR2 is the NOR2 + AOI21 form (10 transistors), the XNOR2
its NAND2 + OAI21 mirror; the kit's xor2_1/xnor2_1 use the same topology with wider devices, so the
ratios look like the inverter's. The half adder shares one NAND2 between sum and carry, which is
where most of its area advantage over xor2_1 + and2_1 comes from.

**Majority and XOR3.** Built as single static cells, they avoid the inter-cell wiring and output
stages of the kit combinations (nand2 + o21ai + nand2; two xor2), so area and energy drop most here;
delay depends on how many series stacks the graded arc passes.

**How far to trust it.** The kit's own netlists on our bench land within about 5 % of the kit's
Liberty (the *kit sim / Liberty* column), so the bench is sound; our figures come from 2.5D RC
extraction, the kit's from schematics without wiring, which flatters the kit slightly.

**Pass-gate cells (7-transistor XNOR-XOR, 8-transistor XOR3).** Fewer, full-width transistors and no
output stage on the pass outputs give the smallest areas of the library (0.64 and 0.39 of the kit
combinations). The price is swing and drive: a high passed by an NMOS stops near VDD - Vtn
(reports/swing.md), so the next gate sees a weak level, and an output driven through a pass device
from an input loads that input's driver; the energy column therefore counts what the switching
input delivers as well as VDD. Their Liberty transitions are 20-80 % of each output's own settled
swing, stated in a comment on the pin, because 80 % of VDD is never reached.

**Transmission-gate cells (12-transistor XOR3, 16-transistor full adder) and the static XNOR-XOR
pair.** On the graded carry-in path (C -> Y, C -> S) the output is the input itself passed through one
transmission gate, so the delay is short and much of the energy comes from the input's driver (ideal
on this bench; in a block it is the previous stage, which then sees the output load). Both outputs
swing rail to rail. The static XNOR-XOR pair computes XN from X (OAI21 after the NOR2 + AOI21), so its
graded A -> XN arc crosses three stages while the kit's xnor2_1 computes XN directly.
