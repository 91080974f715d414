SNM probe datasheet
===================

The SNM probe measures the read, hold and write static noise margin of 6T
cells in place, inside an 8 x 8 array on SKY130. Each cell's cross-coupled loop
is opened by two cut transmission gates. A force TG then drives both half-cell
inputs from the force pin while a sense TG carries one half-cell output to the
sense node, through row, column and pad-side TG levels. One force sweep gives
both transfer curves, q against il for the left half and qb against ir for the
right, and the half mux chooses which one reaches the sense node. A ninth row of
cal cells, with each input tied to its output, lets the tester measure and
subtract the path drop. The sense node is read with a voltmeter on the sense
pin, or by a sampled StrongARM comparator against vref, whose offset is trimmed
by a capacitive array on its integrating nodes.

Block diagram
-------------

::

  force pin -- pad TG -- global force bus -- column force TG (x8) -- column force bus -- force TGs of the row
                                                                             |
                                          probe cell: sram6t with cut TGs (loop opened per row)
                                                                             |
  sense pin -- pin TG -- sense node -- half mux -- global q, qb -- column sense TGs -- column q, qb -- sense TGs
                              |
                              v
          bottom-plate sampler -- StrongARM latch (trim on P and Q) -- SR latch -- out pin
                   ^
               vref pin, replica bias

  probe_ctrl (cfg_clk, rst_n, row, col, op, half, din) -- row drivers and column drivers

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - periphery, drivers, comparator and logic, 1.62 to 1.98 V
   * - vdd_cell
     - supply
     - array cells and bitline precharge, separate so that array current can be
       read and the cell supply swept
   * - force
     - analog in
     - half-cell input level, through the pad TG
   * - sense
     - analog out
     - sense node, through the pin TG, for a voltmeter of 1 GOhm or more
   * - vref
     - analog in
     - comparator reference
   * - clk
     - in
     - comparator clock, one decision a cycle, 10 MHz; low tracks, the rising
       edge decides
   * - out
     - out
     - decision, high when the sense node was above vref at the rising edge of
       clk; valid 40 ns after that edge until the next one
   * - trim_sign, trim[6:0]
     - in
     - comparator trim, sign and magnitude; magnitude = trim[4:0] + 32 x
       trim[6:5]
   * - rst_n, cfg_clk
     - in
     - active-low reset to idle, and the configuration clock
   * - row[3:0], col[2:0], op[2:0], half, din
     - in
     - configuration, registered on the rising edge of cfg_clk

Operations
----------

A configuration is applied to the pins and followed by four rising edges of
cfg_clk, over which probe_ctrl moves the array lines to their new state with
break-before-make ordering: cuts open one edge before any force, sense or
wordline line turns on, those lines turn off one edge before the cuts close,
and a change of row or column passes through idle, with every bitline
precharged and every wordline off, before any wordline turns on.

.. list-table::
   :header-rows: 1

   * - op
     - name
     - rows
     - array state
   * - 0
     - idle
     - any
     - loops closed, every bitline precharged, every other array TG off
   * - 1
     - write
     - 0 to 7
     - wordline on; bl of the column pulled low for din = 0, blb for din = 1
   * - 2
     - open
     - 0 to 7
     - cuts of the row open, force TGs off; force pin held at 0 V
   * - 3
     - read
     - 0 to 7
     - as open, with q of (row, col) on the sense node; pin TG off
   * - 4
     - close
     - 0 to 7
     - sense off, cuts still open; the next idle closes them
   * - 5
     - hold_snm
     - 0 to 8
     - row opened and forced, wordline off, (row, col, half) on the sense node
   * - 6
     - read_snm
     - 0 to 8
     - as hold_snm with the wordline on and only the selected column precharged
   * - 7
     - write_snm
     - 0 to 8
     - as read_snm with bl of the column pulled low and blb precharged

Row 8 is the cal row. Row 8 with op 1 to 4, and rows 9 to 15 with any op, act
as idle. half = 0 senses q, half = 1 senses qb. A measurement destroys the
data of its row, so the tester rewrites the row afterwards.

Tester procedure
----------------

Trim is done once, at 27 C and 1.8 V. The tester selects hold_snm on row 8 of
any column, forces vdd/2, sets vref to vdd/2 and bisects the signed trim code
until the decisions split evenly. That code is held for every later condition.

A transfer curve is taken by stepping the force level and reading the sense
pin with the voltmeter after it settles, with steps of 5 mV or less near the
corners of the SNM square. Inside the TG dead band at the slow, cold corner the
tester waits several microseconds a point. The points near the square's corners
are then refined with the comparator, bisecting vref in a narrow window around
the voltmeter reading. The cal curve is taken on row 8 of the same column at
the same levels. The cal error e(v), force minus sensed level, covers the force
and the sense path together, so half of it is subtracted from each: the input
becomes F - e(F)/2 and the output s + e(s)/2.

Hold and read SNM are the side of the largest square in the smaller lobe of
the butterfly, by the 45-degree rotation method. Write SNM is the side of the
smallest square that fits between the write curves in their open eye, and is
negative when the cell does not write. Each error figure is the magnitude of
the difference from the bare cell, divided by the magnitude of the bare cell's
SNM.

A pattern is read back by dynamic reads with the force pin at 0 V and vref at
vdd/2. The tester configures read straight from idle or from the previous
read, and gives four cfg_clk edges, dropping clk with the first. probe_ctrl
opens the row's cuts one edge before it turns sense on, by the fourth edge,
with the pin TG off. After 20 ns
of tracking the tester raises clk, reads out 45 ns later, and configures the
next read or idle, whose second edge closes the cuts. The loop must stay open
for under 200 ns, because at 125 C a low-held input leaks up through its off
force TG. At the cfg_clk of 125 MHz used here a read holds the loop open for
about 110 ns. open and close give the same steps one at a time.

.. list-table:: cfg_clk edges a step needs
   :header-rows: 1

   * - change
     - edges
   * - write after write or idle
     - 2 (the wordline rises on the second)
   * - read from idle or write
     - 3
   * - write after an operation that opened a row
     - 3 (the cuts close on the second, the wordline rises on the third)
   * - read after read, and any change from an opened row to another
     - 4
   * - idle after read
     - 2
