Wake-up timer switching energy
==============================

This guide gives the size of the wake-up timer in the kit's sky130_fd_sc_hd
cells and the energy that it draws from its supply for each count, which the
shared-rail bench reproduces with transistor-level loads.

Running it
----------

``make timer-energy`` runs ``python3 -m latwick.timer.energy``, which
synthesises ``rtl/wakeup_timer.v`` with the Tcl script ``synth/wakeup_timer.tcl``
in Yosys against the tt Liberty at 25 C and 1.8 V, simulates the gate-level netlist in Icarus with
the kit's cell models and ``synth/wakeup_timer_gates_tb.v``, and reads the
power of the recorded activity with OpenSTA through
``synth/wakeup_timer_power.tcl``. The gate-level bench clocks the timer at
200 kHz, loads 65530 and opens the window at 65533 for 6 counts, so that the
window opens before the wrap and closes after it, and checks the count and the
window after every edge. The command fails with exit status 2 on a missing
tool, a missing report or section, or a garbled number.

The flow takes the Liberty and the cell models from the kit under
``$PDK_ROOT`` and hands the Liberty's path to both Tcl scripts as
``TIMER_LIBERTY``. With ``PDK_ROOT`` unset, or naming a folder without the
sky130A kit, ``make timer-energy`` stops at once with a message that names the
variable.

The timer's gated clock also leaves it as the port ``gated_clock``, so that the
shared-rail bench can load the clock network that it drives. The power script
holds the pins of the nets ``clk`` and ``gated_clock`` still to read the clock's
own share, and stops when either net is missing. Before it named the gated net
so, the port's new name left the script holding only ``clk`` still, which read
a clock share of 3.7 % in place of 75.5 % with no warning that stopped the run.

Results
-------

One run of ``make timer-energy`` on the commit that adds this guide gave
these figures.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Figure
     - Value
     - From
   * - Cells
     - 177, of which 18 flops
     - Yosys ``stat -liberty``
   * - Area
     - 1506.4 um2, 450.4 um2 of it in flops
     - Yosys ``stat -liberty``
   * - Energy per count
     - 1.144 pJ, 228.8 nW at 5 us
     - OpenSTA over the 256 counts after the wrap
   * - Largest energy of one count, the full carry
     - 1.754 pJ, 350.8 nW over 5 us
     - OpenSTA over the one period of the carry from 65535 to 0
   * - Clock pin's share
     - 75.5 % of the dynamic power
     - OpenSTA with every pin off the clock held still

The clock's share holds the clock net, the gate and the clock pins of all 18
flops, each of which draws about 41 fJ a cycle through its internal clock
buffers whether it toggles or not. OpenSTA's own clock group holds only the gate
and its net, 10.4 %. Leakage is 0.2 % of the energy per count.

Hand estimate
-------------

A binary counter toggles about two bits a count. From the tt Liberty's pin
capacitances alone, with E = C V^2 at 1.8 V, the clock net and the 17 clock
pins behind the gate take 110 fJ a cycle, the count outputs with their fan-out
37 fJ and the flops' D pins 6 fJ, so 153 fJ a count. That is 7.5 times below
OpenSTA and misses the factor of 2, because the pin capacitances leave out the
flops' internal clock buffers. With the Liberty's internal energy of the clock
pin of each flop, 40.8 fJ a cycle for 18 flops, and 17.6 fJ for each of the two
toggling outputs, the estimate is 922 fJ, and OpenSTA's 1.144 pJ lies 1.24
times above it, within the factor of 2. The rest is the adder and the window's
comparator.

Loads for the shared-rail bench
-------------------------------

The shared-rail bench stands for the timer with transistor-level loads on the
logic rail: one capacitor charged by the clock each count, and one charged by
an inverter on each count bit when that bit falls. An average count lets one
bit fall and the full carry all 16. The charge per count is then
(C_clock + C_bit) V and at the full carry (C_clock + 16 C_bit) V.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 18 18

   * - Loads
     - Per count
     - Against OpenSTA
     - Full carry
     - Against OpenSTA
   * - The architecture's first cut, 200 fF on the clock and 20 fF a bit
     - 0.713 pJ
     - -38 %
     - 1.685 pJ
     - -4 %
   * - The rail bench's loads, 340 fF on the clock and 12.5 fF a bit
     - 1.142 pJ
     - -0.2 %
     - 1.750 pJ
     - -0.3 %

The first cut misses the energy per count by more than 30 %, so the rail bench
takes 340 fF on the clock and 12.5 fF on each bit.

What was not run
----------------

* The energy was read at tt, 25 C and 1.8 V only, as the Liberty that the
  project reads.
* No layout of the timer was drawn, so its wires are left out.
* The flow runs outside CI. The timer's function is tested in CI by its Icarus
  testbench, its lint and its d_cosim deck.
