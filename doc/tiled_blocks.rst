Tiled blocks and routed block
=============================

None of the blocks described here is built yet. This document states how they are to be built, and signoff/pending lists each of them until it is.

The tiler places slices in one column at the 3.78 um row pitch and flips every other slice, so that neighbours share a rail. It routes between the slices on Metal3 and Metal4. Each block has a hand-written structural netlist (cells/PRBS7/PRBS7.cdl and PRBS7.v, and likewise for SER4) that LVS compares with the tiled layout, and a LEF of CLASS BLOCK.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - block
     - structure
     - figure at slow_1p08V_125C
   * - PRBS7
     - 7 x PRBS_SLICE_X1 with G(x) = x^7 + x^6 + 1 (ITU-T O.150), and one clock buffer
     - highest clock rate at which every output bit matches the software LFSR, judged as in the PRBS7 section
   * - SER4
     - 2 x SER2_X1 at half rate and 1 x SER2_X1 at full rate, DFFR_X1 and INV_X1 as a divide-by-2, and CLKBUF_X2 on the divided clock
     - highest output data rate reached by stepping up from 0.5 Gb/s in 0.1 Gb/s steps, with every step correct at the design latency

PRBS7
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - function
   * - CLK
     - input
     - clock of every slice, through the block's clock buffer
   * - RESET_B
     - input
     - active-low reset, clears every slice to 0
   * - Q
     - output
     - serial PRBS7 stream, taken from QN of the last stage

The flip-flops reset to 0, and the all-zero state would lock an XOR feedback register. The feedback therefore takes QN of one tap and Q of the other, so that the XOR computes the XNOR of the true state, for which the all-zero state is legal. From reset the register runs the complement of the standard sequence seeded with all ones. Because the output is taken from QN, the stream is the standard PRBS7 sequence, which starts 1111111000000100000.

The PRBS check runs the PRBS7 netlist of cell models in Icarus Verilog from reset for 254 clocks. It compares every output bit with the software LFSR of the core (``baudgen lfsr``) seeded as the hardware is, and checks that the period is exactly 127 and that one period holds 64 ones.

The clock-rate bench runs the extracted PRBS7 in ngspice at each rate of a bisection and compares the output with the same LFSR. A rate counts only when the output matches for at least 134 clocks after reset, which is the seven seed bits and one whole period, so that every transition of the feedback is judged at least once. The first seven output bits are only the seed. After them the feedback falls in two different ways, which take different paths through the XOR with different delays. Counted in the standard sequence, the first is the last stage going from 1 to 0 while the stage before it stays 0, which first produces output bit 15. The second is the last stage going from 0 to 1 while the stage before it stays 1, which first produces output bit 27. A run of 20 clocks never judges the second case, so the bench runs 20 clocks first only to reject a failing rate quickly, and never accepts a rate on that run.

The rate found is compared with 1 / (clock-to-Q + setup), both taken from PRBS_SLICE_X1's own Liberty at the loads and slews of the loop, and must lie within 15 % of it. The setup is taken at the XOR input and already holds the XOR delay.

SER4
----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - function
   * - CLK
     - input
     - full-rate clock, one output bit on each edge
   * - RESET_B
     - input
     - active-low reset of the divider and of every flop
   * - D0 to D3
     - input
     - input word, captured on the rising edge of WCLK
   * - Q
     - output
     - serial output
   * - WCLK
     - output
     - word clock, the buffered divided clock at half the CLK rate

SER4 captures D0 to D3 on the rising edge of WCLK, the output of the CLKBUF_X2 that also clocks the two half-rate stages. Half-rate stage A drives the D0 input of the full-rate stage and half-rate stage B drives its D1 input. A SER2_X1 sends the D1 of a captured pair before its D0, because D0 passes the extra latch and leaves one clock later. Both levels of the tree do so, and the inputs are wired so that the word is sent in the order below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - sent
     - input
     - path
   * - first
     - D0
     - D1 of stage B, into D1 of the full-rate stage
   * - second
     - D1
     - D1 of stage A, into D0 of the full-rate stage
   * - third
     - D2
     - D0 of stage B, into D1 of the full-rate stage
   * - fourth
     - D3
     - D0 of stage A, into D0 of the full-rate stage

The order follows from SER2_X1 as the plan describes it and has been checked only with a zero-delay behavioural model of the tree, not with the cells. The rate bench checks it on the extracted block, since every bit must arrive in its place at the design latency.

A user launches the input word from WCLK through DFFR_X1, so that the word changes one clock-to-Q after the capturing edge and stays stable through the next capture window. A word launched from CLK would change at a phase that the user cannot see and can fall inside that window. The rate bench and the routed block launch their words in the same way and never from ideal sources. WCLK and the half-rate stages share one buffer, so the load on WCLK enters the hand-over path below, and the bench loads WCLK with the DFFR_X1 registers that launch its word.

The hand-over from the half-rate stages to the full-rate stage is a single-cycle path. The full-rate stage samples the half-rate outputs one full-rate period after they launch, so the period must exceed the divider's loaded clock-to-Q, the buffer, the half-rate mux select delay and the full-rate setup. Above that rate the data moves into the setup and hold window and then past it, so a band of failing rates lies below a higher band that passes with two more bits of latency. The bench therefore steps up from a low rate, checks the latency at every step, and stops at the first failure. Its rate is compared with the single-cycle path above, and its setup and hold with the Liberty values at the same slews.

Routed block
------------

The routed block (block/) is a SerDes loopback made only of baud-slice cells. The PRBS7 slices feed the 4:1 serialiser, DES2_X1 deserialises the stream again, and XOR2_X1 compares it with the delayed source. The word that SER4 sends is launched from WCLK through DFFR_X1, as in the rate bench. The block is a structural netlist that instantiates every row cell, so it reaches OpenROAD through SYNTH_NETLIST_FILES and needs no mapping of logic.

OpenROAD-flow-scripts runs it on a platform copy made under build/platform/ from $FLOW_HOME/platforms/ihp-sg13g2. The copy holds the library's LEF, Liberty and GDS in place of the kit's cells, with lef/site.lef first in its LEF list. CLKBUF_X2 is the clock and repair buffer, TIE_X1 the tie cell and FILL_X1 the filler. The block's tracks are set to the cells' pin grid, 0.48 um in x on Metal2 and 0.42 um in y. signoff's routed check then runs DRC and LVS on the final GDS.
