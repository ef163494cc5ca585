Trim register
=============

trim_reg holds the 5-bit trim code of one column. A code is shifted in
serially from sdi and then copied into a shadow register on load, and the
shadow drives the trim DAC through the level shifters. The DAC therefore
never sees a partial code while a new one is shifted in. The register runs
from vddd (1.08 to 1.32 V) on the PDK's 1.2 V standard cells.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - clk
     - input
     - serial clock from the tester, rising edge active
   * - rst_n
     - input
     - asynchronous reset, active low
   * - sdi
     - input
     - serial data, MSB first
   * - load
     - input
     - sampled on the rising edge of clk, copies the shift register into the shadow
   * - sdo
     - output
     - MSB of the shift register, to sdi of the next column
   * - trim[4:0]
     - output
     - shadow register, to the trim DAC

Operation
---------

A code is sent MSB first, so trim[4] leaves the tester first and trim[0]
last. Each rising edge of clk with load low shifts sdi into bit 0. A rising
edge with load high copies the shift register into the shadow and leaves the
shift register as it is, so a repeated load edge reloads the same code and
sdo does not move. The tester drives sdi and load on the falling edge.

sdo is the MSB of the shift register, so columns chained sdo to sdi form one
shift register of 5 bits a column. The code for the last column of a chain
is sent first, and one load edge updates every column at once.

rst_n low sets the shift register and the shadow to code 16 (10000), the
offset-binary mid code, without a clock. sdo then reads 1.

Clock
-----

The serial clock is 10 MHz, a usual rate for a tester's serial port. A code then
takes 0.6 us (five shift edges and one load edge), which is small against the
3 us that the column output needs to settle after a load, so a faster clock
would not shorten the trim.

Testbench
---------

The logic bench (``signoff sim signoff/column.toml logic --corner tt``)
runs two testbenches in Icarus Verilog.

* trim_reg_tb drives the column model with trim[4:0], holds the pixel in
  reset (pd at 3.3 V, vref at 1.5 V) and runs one row's clocks up to the
  freeze, with phi2 left high. It then loads every code, alternating from
  both ends of the range, followed by the walking ones. While a code is
  shifted in, it checks at every edge and once more 3 us later that neither
  trim nor the model output has moved. After the load (two load edges) and
  3 us of settling, it checks trim, the code that a second register chained
  on sdo has received, and that the output has moved by the model's own
  step for that code change within 5 % of one step. Each failed check adds
  one to failures.
* trim_reg_reset_tb starts with clk, sdi, load and rst_n unknown, asserts
  reset, clocks it with unknown inputs, releases it, shifts and loads, and
  resets again with the clock high. It counts the unknown (x or z) bits of
  trim and sdo at each of its 18 samples as reset_unknowns.

The model runs with the typical parameters in tests/cases/column_tt.params,
whose trim step is 0.838 mV at code 16.

.. list-table::
   :header-rows: 1

   * - Run on e4d3ee5
     - Checks
     - failures
     - reset_unknowns
   * - trim_reg as committed
     - 604
     - 0
     - 0
   * - with the fault shadow_enable_from_shift, on a scratch copy
     - 604
     - 503
     - 0

The planted fault gives the shadow the shift register's enable (!load), so
the shadow follows every shift edge one edge behind. The first failed check
is at the second shift edge of code 0 (6.9 us), where trim takes the first
partial code.

Flow
----

flow/run.tcl takes the register through the kit's stock OpenROAD flow on
ihp-sg13g2 (a die of 160 by 160 um, core 20 to 140 um, corners slow and
fast). It then times the routed netlist with its extracted SPEF in OpenSTA,
one Liberty corner at a time, with a derate of 0.95 early and 1.05 late.
The flow bench (``signoff sim signoff/column.toml flow --corner tt``) runs it
in its own folder, and ``make flow`` runs it into build/flow. The figures
below are from the flow bench on e4d3ee5, with the SPEF that the flow
extracts from the routed layout.

.. list-table::
   :header-rows: 1

   * - Corner (Liberty)
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow (1.08 V, 125 C)
     - 79.16
     - 0.43
   * - fast (1.32 V, -40 C)
     - 79.65
     - 0.18

The routed design has 38 cells (807 um2 of standard cells) with no
detailed-route DRC error and no antenna violation.

Setup slack is about four fifths of the period at both corners. Hold slack
is set by the flops' clock-to-output delay and the clock skew, not by the
period, so it stays a fraction of a nanosecond at any clock a tester would
use. A chain across columns adds the sdo to sdi hop with the skew of the
array's clock, and its hold must be closed in the array's own flow.

The flow's own make lvs fails as installed and was not run, so the routed
register has no LVS check here.

Failures met
------------

* Icarus warned that trim_reg had no time unit, because the RTL file came
  first on the command line and set none. The RTL now carries the
  ``timescale`` of the model and the testbench.
