DFFR_X1
=======

DFFR_X1 is a rising-edge D flip-flop with an active-low asynchronous reset. Q takes the value of D at each rising edge of CLK. While RESET_B is low, Q is low whatever CLK and D do, and after RESET_B rises Q stays low until the next rising edge of CLK.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - pin
     - direction
     - function
   * - D
     - input
     - data, captured at the rising edge of CLK
   * - CLK
     - input
     - clock
   * - RESET_B
     - input
     - asynchronous reset, asserted low
   * - Q
     - output
     - the captured data, low during reset
   * - VDD, VSS
     - supply
     - power and ground

Circuit
-------

DFFR_X1 is a transmission-gate master-slave flip-flop of 27 devices. Two inverters make the complement of CLK. The first (MN0, MP0) makes cn for the master, and the second (MN14, MP12) makes cn2 for the slave. CLK itself drives the device of each clocked pair that must switch first at the rising edge, and cn or cn2 drives its partner, so the master closes and the slave opens at the CLK edge without waiting for a clock buffer.

While CLK is low, the input transmission gate (MN1, MP1) connects D to the master node m, and mb is the NAND of m and RESET_B (MN2 to MN5, MP2, MP3). The slave transmission gate (MN8, MP6) is off, and the slave keeper holds the slave node s. At the rising edge of CLK the input gate closes, the master keeper (MP4, MP5, MN6, MN7), a clocked inverter of mb, closes the master loop, and the slave gate passes mb to s. Q is the inverter of s (MN13, MP11), so Q follows s after one gate. The inverter sf of s (MN9, MP7) feeds only the slave keeper, which keeps Q's load out of the storage loop.

The slave keeper is a NAND of sf and RESET_B that drives s. Its pull-down, MN10 and MN11 in series, is clocked. MN15 cuts it while cn2 is low, which is while CLK is high and the slave gate is open, so a high s written over a low one meets the pull-down only for the delay of the second clock inverter. Its pull-up, MP8 and MP9 in parallel, is ratioed and not clocked. When the slave gate writes a low s over a high one, MP8 stays on until sf rises, and MN8 and MP6 must overpower it. MP8 is therefore at the cell's minimum width of 0.30 um, as is MP9, and MN8 is 0.72 um. The fight costs clock-to-Q for a rising Q. In the study below DFFR_X1 takes 184.7 ps for a rising Q and 176.5 ps for a falling Q, against 177.1 ps and 169.8 ps for candidate D, whose slave keeper is clocked at both ends.

The D input reaches only the diffusion of the input gate. The NAND's pull-down is folded into two stacks, over x1 and over x2, so that no stacked device is wider than 0.58 um while the pull-down that discharges s through MN8 has twice the width.

When RESET_B is low, MP3 pulls mb high and MN3 and MN5 cut the NAND's pull-down, so mb is high in both clock phases. While CLK is high the slave gate passes mb to s. While CLK is low the slave keeper's MP9 pulls s high and MN10 cuts its pull-down. s is therefore high and Q low in either phase, no device drives against another, and a CLK edge during reset moves no node that Q sees. mb stays high until RESET_B rises, so Q stays low after the release until the next rising edge.

Every device is an sg13_lv_nmos or sg13_lv_pmos. The reference CDL, cells/DFFR_X1/DFFR_X1.cdl, splits each device into two fingers of half its width, named NAME_1 and NAME_2. The table gives the total width, which the layout at nf = 1 draws as one finger.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 18 17 17

   * - device
     - kind
     - W (um)
     - L (um)
     - gate
     - source
     - drain
   * - MN0
     - NMOS
     - 0.96
     - 0.13
     - CLK
     - VSS
     - cn
   * - MP0
     - PMOS
     - 0.58
     - 0.13
     - CLK
     - VDD
     - cn
   * - MN1
     - NMOS
     - 0.30
     - 0.13
     - cn
     - D
     - m
   * - MP1
     - PMOS
     - 0.74
     - 0.13
     - CLK
     - D
     - m
   * - MN2
     - NMOS
     - 0.58
     - 0.13
     - m
     - x1
     - mb
   * - MN3
     - NMOS
     - 0.54
     - 0.13
     - RESET_B
     - VSS
     - x1
   * - MN4
     - NMOS
     - 0.58
     - 0.13
     - m
     - x2
     - mb
   * - MN5
     - NMOS
     - 0.54
     - 0.13
     - RESET_B
     - VSS
     - x2
   * - MP2
     - PMOS
     - 1.12
     - 0.13
     - m
     - VDD
     - mb
   * - MP3
     - PMOS
     - 0.58
     - 0.13
     - RESET_B
     - VDD
     - mb
   * - MP4
     - PMOS
     - 0.58
     - 0.13
     - mb
     - VDD
     - x3
   * - MP5
     - PMOS
     - 0.58
     - 0.13
     - cn
     - x3
     - m
   * - MN6
     - NMOS
     - 0.42
     - 0.13
     - CLK
     - x4
     - m
   * - MN7
     - NMOS
     - 0.42
     - 0.13
     - mb
     - VSS
     - x4
   * - MN14
     - NMOS
     - 0.42
     - 0.13
     - CLK
     - VSS
     - cn2
   * - MP12
     - PMOS
     - 0.62
     - 0.13
     - CLK
     - VDD
     - cn2
   * - MN8
     - NMOS
     - 0.72
     - 0.13
     - CLK
     - mb
     - s
   * - MP6
     - PMOS
     - 0.82
     - 0.13
     - cn2
     - mb
     - s
   * - MN9
     - NMOS
     - 0.30
     - 0.13
     - s
     - VSS
     - sf
   * - MP7
     - PMOS
     - 0.36
     - 0.13
     - s
     - VDD
     - sf
   * - MP8
     - PMOS
     - 0.30
     - 0.13
     - sf
     - VDD
     - s
   * - MP9
     - PMOS
     - 0.30
     - 0.13
     - RESET_B
     - VDD
     - s
   * - MN15
     - NMOS
     - 0.42
     - 0.13
     - cn2
     - x7
     - s
   * - MN10
     - NMOS
     - 0.42
     - 0.13
     - RESET_B
     - x6
     - x7
   * - MN11
     - NMOS
     - 0.42
     - 0.13
     - sf
     - VSS
     - x6
   * - MN13
     - NMOS
     - 0.96
     - 0.13
     - s
     - VSS
     - Q
   * - MP11
     - PMOS
     - 1.12
     - 0.13
     - s
     - VDD
     - Q

CLK reaches the gates of MN0, MP0, MP1, MN6, MN8, MN14 and MP12, 4.46 um of gate width against 1.86 um in sg13g2_dfrbpq_1, whose CLK drives its first clock inverter alone. This larger clock input is the price of taking the clock buffer out of the timing paths.

Circuit study
-------------

The testbench benches/dffr/study.py simulates the schematic of each circuit in ngspice at slow_1p08V_125C, with the kit's models and the header of signoff's decks. D and CLK are straight ramps with a 50 ps slew from 20 to 80 %, Q carries 5 fF, and delays are taken at 50 % of VDD. A first rising edge of CLK stores the old value and a second one, at 3 ns, captures the new one.

Setup and hold are found for a rising and a falling D by bisection on the time from the CLK edge to the D edge. A point fails when Q ends on the wrong value, or when its clock-to-Q is more than 10 % over that of a reference point with the D edge 1.5 ns before the CLK edge (setup) or 1 ns after it (hold). The bisection starts from a fixed bracket, stops below 0.5 ps or 2 % of the value, never below 0.1 ps, after at most 16 steps, and reports the passing side. Each search is one ngspice run whose .control loop runs the bisection and prints one line a step. The testbench measures every step again from its waveform, replays the same bisection and fails on any difference. Clock-to-Q is that of the reference point of the setup searches. Reset-to-Q is the worst of four cases, CLK high or low with D high or low, from RESET_B falling to Q falling with Q high before, and Q must stay below 10 % of VDD through a CLK edge during reset.

The kit's sg13g2_dfrbpq_1, simulated from the kit's own netlist, is the second simulation of the method, and its setup for a rising D must come within 5 % of 205 ps. It gives 206.2 ps. The testbench joins the fingers of the CDL before it simulates, as the layout at nf = 1 does, because the models' narrow-width terms move the figures of 0.15 um fingers simulated apart.

.. list-table:: Figures in ps at slow_1p08V_125C on the schematic. Rise and fall name the D edge for setup and hold and the Q edge for clock-to-Q.
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - circuit
     - setup rise
     - setup fall
     - hold rise
     - hold fall
     - clock-to-Q rise
     - clock-to-Q fall
     - reset-to-Q
     - devices
   * - sg13g2_dfrbpq_1
     - 206.2
     - 191.8
     - -78.7
     - -31.5
     - 263.3
     - 256.0
     - 359.8
     - 32
   * - A
     - 35.6
     - 57.9
     - 46.4
     - 34.1
     - 243.8
     - 245.2
     - 339.8
     - 26
   * - B
     - 187.7
     - 168.1
     - -68.1
     - -24.7
     - 252.0
     - 250.4
     - 347.6
     - 32
   * - C
     - 207.6
     - 207.6
     - -75.3
     - -134.1
     - 255.0
     - 227.1
     - 189.8
     - 26
   * - D
     - 113.3
     - 112.4
     - -30.5
     - -21.6
     - 177.1
     - 169.8
     - 352.7
     - 26
   * - E
     - 122.9
     - 115.6
     - -27.1
     - -17.5
     - 265.1
     - 267.5
     - 220.5
     - 26
   * - K
     - 141.7
     - 124.7
     - -2.9
     - -10.4
     - 178.4
     - 243.9
     - 232.3
     - 26
   * - O
     - 137.6
     - 115.6
     - -40.4
     - -12.1
     - 184.7
     - 176.5
     - 249.6
     - 27
   * - DFFR_X1
     - 137.6
     - 115.6
     - -40.4
     - -12.1
     - 184.7
     - 176.5
     - 249.6
     - 27

The table was made by

.. code-block:: sh

   $PYTHON_EXE benches/dffr/study.py --runs build/dffr

which runs 45 ngspice runs, five for each circuit, and took 121 s of ngspice time and 17 s on 8 workers.

The widths of A to D were tuned on this testbench, those of A, C and D within the layout limits. E, K and O keep D's master and are sized within the row builder's limits given below.

.. list-table:: The candidates in benches/dffr/candidates/.
   :header-rows: 1
   :widths: 10 90

   * - circuit
     - topology
   * - A
     - Transmission-gate master-slave with no input stage as in D, but with two clock inverters making cn and cp. The input gate and the slave gate take cn and cp, and the NAND has one pull-down stack.
   * - B
     - The topology of sg13g2_dfrbpq_1, two clock inverters, an input NAND, a master inverter, a slave NAND and two output inverters. Its 32 devices and 12 wide devices are outside the layout limits of 28 and 8.
   * - C
     - A clocked inverter of D as the master input, reset by a pull-up on the master node, a master inverter driving the slave gate, and Q driven from the slave's NAND with RESET_B.
   * - D
     - One clock inverter making cn for the master and the slave, the slave gate taking CLK and cn, and a slave keeper clocked at both ends by CLK and cn. Its master is that of DFFR_X1 with the NAND's pull-down at 0.58 um.
   * - E
     - D's master with MN3 and MN5 at 0.54 um, a second clock inverter (MN14, MP12) making cn2 for the slave gate, MN8 at 0.42 um, MP6 at 0.82 um, and an unclocked slave keeper whose four devices are 0.30 um.
   * - K
     - E with MN8 at 0.96 um and the second clock inverter at 0.72 um NMOS and 1.00 um PMOS.
   * - O
     - E with MN15, gated by cn2, in series with the keeper's pull-down, the pull-down at 0.42 um, MN8 at 0.72 um and the second clock inverter at 0.42 um NMOS and 0.62 um PMOS. This is the circuit of DFFR_X1.

D is the only candidate of A to D that meets all three targets, setup at most 160 ps, hold at most 0 ps and clock-to-Q at most 240 ps, with 46.7 ps, 21.6 ps and 62.9 ps to spare, and it was chosen first. A's input gate closes when cp rises, two inverter delays after CLK, so a D edge that comes 46 ps after the clock still reaches the master and A's hold is positive. B and C delay D with an input stage ahead of the master, which costs their setup, and keep two gates between the slave node and Q, which costs their clock-to-Q. In D the master closes at the CLK edge through MP1, so hold is negative without an input stage, and the slave opens at the same edge through MN8 with Q one inverter after s.

Working out D's stick diagram by hand found no arrangement that the row builder could draw, and D was not declared. With one Metal1 track in the band, two rail-side channels and two poly lines, D's slave encloses s between its transmission gate and its clocked keeper, and RESET_B would have to cross the slave's clock columns, where every channel is taken by CLK and cn. E, K and O therefore give the slave a clock inverter of its own for cn2 and a keeper whose pull-up is not clocked.

The row builder sets three width limits for these candidates. A poly line of another net passing a gate's end keeps Gat.b from it, so a device whose column such a line passes is at most 0.73 um for an NMOS and 1.01 um for a PMOS. Gate contacts in the rail-side channels of DFFR_X1 sit over poly lines of other nets, and the builder moves each such channel's track clear of its line. An NMOS whose gate is contacted in the VSS-side channel is then at most 0.54 um, and a PMOS whose gate is contacted in the VDD-side channel at most 0.82 um. These limits take MN3 and MN5 from D's 0.58 um to 0.54 um and MP6 from 0.86 um to 0.82 um.

E misses clock-to-Q by 27.5 ps, because its slave gate fights the keeper's pull-down as well as its pull-up. K widens the slave gate's NMOS and the second clock inverter and still misses clock-to-Q by 3.9 ps. O cuts the pull-down with MN15 while the slave gate is open and meets all three targets, so only the ratioed pull-up is left to fight the slave gate. DFFR_X1 is O, and it meets the targets with 22.4 ps of setup, 12.1 ps of hold and 55.3 ps of clock-to-Q to spare, which leaves room for the parasitics of the layout.

Stick diagram
-------------

The cell is drawn by the row builder from the declaration in cells/DFFR_X1/DFFR_X1.cpp, which reads as the table below. Both rows stand against the band, so each has its rail-side channel beside the rail. The columns run left to right, and a split column has a different gate net in each row. A mark says where a gate's poly goes: to the line below the NMOS row, to the line above the PMOS row, or to a contact in the band or a rail-side channel. A gate without a mark takes a contact in the band. A column marked with a tilde has no device in that row, and its poly passes through a break in the row's diffusion. Each diffusion net is given as the node to the left of the column and the node to the right of it.

.. list-table::
   :header-rows: 1
   :widths: 6 22 22 25 25

   * - column
     - NMOS gate
     - PMOS gate
     - NMOS diffusion
     - PMOS diffusion
   * - 1
     - CLK, line below, line above, band
     - CLK
     - VSS, cn
     - VDD, cn
   * - 2
     - cn, VSS-side channel
     - CLK, line above
     - D, m
     - D, m
   * - 3
     - none
     - tilde m, band, line above
     - break
     - break
   * - 4
     - CLK, line below
     - cn, VDD-side channel
     - m, x4
     - m, x3
   * - 5
     - mb
     - mb
     - x4, VSS
     - x3, VDD
   * - 6
     - RESET_B, VSS-side channel
     - RESET_B
     - VSS, x1
     - VDD, mb
   * - 7
     - m, line above
     - m
     - x1, mb
     - mb, VDD
   * - 8
     - m, line above
     - tilde m, line above
     - mb, x2
     - break
   * - 9
     - RESET_B, VSS-side channel, line above
     - tilde RESET_B, line above
     - x2, VSS
     - break
   * - 10
     - CLK, line below
     - CLK
     - VSS, cn2
     - VDD, cn2
   * - 11
     - tilde cn2, VSS-side channel
     - tilde cn2, VDD-side channel
     - break
     - break
   * - 12
     - CLK, line below
     - cn2, VDD-side channel
     - mb, s
     - mb, s
   * - 13
     - cn2, VSS-side channel
     - none
     - s, x7
     - break
   * - 14
     - RESET_B, line above
     - RESET_B
     - x7, x6
     - VDD, s
   * - 15
     - sf, line below
     - sf
     - x6, VSS
     - s, VDD
   * - 16
     - s, band, line above
     - s
     - VSS, sf
     - VDD, sf
   * - 17
     - tilde sf, line below, band
     - none
     - break
     - break
   * - 18
     - s, line above
     - s
     - VSS, Q
     - VDD, Q

Diffusion breaks stand after columns 1, 11 and 17. A row also breaks around each column where it has no device, the NMOS row at 3, 11 and 17 and the PMOS row at 3, 8, 9, 11, 13 and 17. Columns 2, 4 and 12 are the split columns, and the opposite clocked pairs of R21 get both clock polarities as follows. The NMOS gates on CLK (4, 10, 12) hang on the line below, which runs from column 1 to column 12. The PMOS gate of the input gate (2) takes CLK from the line above, joined to column 1. The gates on cn (2 NMOS, 4 PMOS) take it from the two rail-side channels, fed by the master inverter's outputs in column 1. The gates on cn2 (12 PMOS, 13 NMOS) take it from the rail-side channels as well, fed by the slave inverter in column 10 through the tab in column 11. The tabs in columns 3, 11 and 17 are poly without devices.

Each channel holds the following nets, left to right. A net's wire runs between its contacts, and no net's wire crosses another net's contact or the stub of a supply contact.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - channel
     - nets, left to right
   * - band
     - CLK (1, pin), cn (outputs of 1), D (2, pin), m (2 to 4 and the tab in 3), mb (5 to 12), s (12 to 16), sf (16 to 17), Q (18, pin)
   * - VSS-side channel
     - cn (1 to 2), RESET_B (6 to 9, pin), cn2 (10 to 13)
   * - VDD-side channel
     - cn (1 to 4), cn2 (10 to 12)
   * - line below the NMOS row
     - CLK (1 to 12), sf (15 to 17)
   * - line above the PMOS row
     - CLK (1 to 2), m (3 to 8), RESET_B (9 to 14), s (16 to 18)

Both rail-side channels sit higher than their lowest place, because contacts of cn, RESET_B and cn2 lie over lines of other nets, and every device keeps within the width limits of the circuit study.

The cell at nf = 1 is 25 sites wide, 45.36 um2 against 48.9888 um2 for sg13g2_dfrbpq_1, as `baudgen cell DFFR_X1` draws it. Its mirrored form for two fingers leaves the master keeper's inner node x4 without a channel, and no other arrangement is declared, so the source holds every group at one finger and nf = 2 and 4 draw the same layout. The row builder reports this in every count line.
