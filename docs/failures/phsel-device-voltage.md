# phsel: device voltages past 1.95 V at fast (the control logic's edges)

Block: analog/phsel.spice. Rating: 1.95 V for the kit's 1.8 V devices, the
range in which SkyWater's SKY130 documentation gives the SPICE models as
valid (not a reliability limit); at fast (1.89 V) it leaves 0.06 V past a
rail.

## Seen
The first cut (minimum static CMOS: NMOS 0.42/0.15, PMOS 0.84/0.15, NOR
PMOS 1.68 in series, nothing else on its nodes), benches/phsel.sp at
typical (schematic): vgs / vgd / vgb / vds = 1.968 / 1.993 / 1.984 /
2.165 V. A development deck of the bench's first 40 ns (typical, every node
of the stage written, 6 to 40 ns): the worst terms 2.009 V (drain-source
of a NAND's upper NMOS: its inner node at -0.21 V), 1.98 V (the request
NOR's output at 1.984 V when ph_n1 rose), the multiplexers' output
inverters 1.95 to 1.96 V. Each is an edge coupled through a gate-drain
capacitance into a lightly loaded node before the node's own device
answers (as docs/failures/retime-device-voltage.md found for the retiming
flop).

## Attempts (the same 40 ns deck at fast, 1.89 V, -40 C, unless said)
1. An NMOS and a PMOS gate (0.5/0.5) on every gate output, flop and
   multiplexer node, an NMOS gate on the NANDs' inner nodes: 2.051 V (the
   NANDs' inner nodes: an NMOS gate holds a node little while it is low).
2. The same at 1/0.5, a PMOS gate on the NANDs' inner nodes (it holds a low
   node), an NMOS gate on the NOR's inner node, the NOR's PMOS 0.84: 1.975 V
   (the NANDs' inner nodes still -0.08 V).
3. NAND NMOS 0.42 and its inner node's PMOS gate 2/0.5, the NOR's output
   load 2/0.5: 1.951 V (the request NOR's output when a request input rose).
   These loads made the control too slow (flops 0.5 ns from clock to
   output; at slow the slot flag never rose: docs/failures/phsel-control-timing.md),
   so the loads on flops and multiplexers were removed again.
4. Kept: the request inputs through 1 um of xhigh_po into an NMOS and a PMOS
   gate (1/0.5), the NAND stacks' inner nodes a PMOS gate (1/0.5), the
   request NOR (PMOS 0.84) with an NMOS and a PMOS gate on its output and an
   NMOS gate on its inner node; nothing on the flops' and multiplexers'
   nodes. benches/phsel.sp (schematic, 6 to 60 ns): 1.944 / 1.946 / 1.944 /
   1.947 V at typical, 1.843 / 1.845 / 1.843 / 1.857 V at slow, 2.041 /
   2.041 / 2.041 / 2.043 V at fast; benches/quad.sp (held at I) 1.901 /
   1.926 / 1.901 / 1.932, 1.808 / 1.832 / 1.808 / 1.833, 1.992 / 2.021 /
   1.992 / 2.027 V.

Where the fast figure comes from (a development deck of the bench's first
60 ns at fast, every node of the stage written, 6 to 60 ns): the
multiplexers' output inverters that drive the flops' inputs (p1n 2.043 V,
p0n 2.041 V, an 2.026 V, bn 2.023 V; the drain-source terms of their NMOS
and the gate-drain terms of the flops' input transmission gates), a
multiplexer's inner node (2.041 V), the hold buffer's output h1 (2.027 V),
the flops' master nodes (down to -0.106 V) and the clear line rst (-0.115
to +0.124 V): nodes with one gate or one transmission gate on them, kicked
by the edges of their neighbours.

## State
Open at fast (best figure 2.043 V, 0.09 V over). What would take it down
without slowing the control: loads on the flops' and multiplexers' nodes
sized against their own timing (the control's slack at slow while
advancing, 875 ps fck periods, was not measured), or longer-channel logic devices with the timing
rechecked at slow.
