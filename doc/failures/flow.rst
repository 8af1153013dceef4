Control logic through the OpenROAD flow
=======================================

Failures met while taking the control logic through the kit's OpenROAD flow (flow/run.sh, bench flow).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Synthesis mapped the logic with a delay target of 0 ps (``abc ... -D 0``), though ref_clk has a
       period of 6.666 ns
     - The platform takes the synthesis target from the first line of the SDC that matches
       ``-period``, and a comment above the clocks named that option, so the word after it was read
       as the period
     - The comment no longer names the option, and the bench fails unless the flow's
       clock_period.txt holds the reference period in ps. The kit's speed script for ABC made the
       same netlist with 6666 ps, so the figures of the earlier run stood
   * - Setup slack of -9.73 ns at the slow corner and -2.59 ns at the fast corner, routed, with the
       5% derate. The worst path runs from paddr through the range check into the write enables
       and pslverr
     - The register block answers with no wait state, so a write to CTRL, NDIV or SPREAD decodes the
       address, forms step times half_period (12 by 12 bits), compares the lowest N and drives pslverr
       and every write enable within the APB access cycle. That chain is about 10 ns at the slow
       corner, against 4.5 ns left after the 2 ns input and output budgets. The flow's timing
       repair cannot close a gap of that size
     - Not fixed. The range check has to leave the access cycle: register the operands and the
       check, and hold pready low for the cycles it takes (a change to the register block and its
       bench). The rows stay pending
   * - With that change tried on a copy of the RTL (two wait states), the slow corner still misses by
       6.69 ns and the fast corner by 0.46 ns, from step to the modulator's acc2
     - The spread block forms the modulator word combinationally from step times half_period (the
       centre of the programmed range and its clamp at 25.0), and the modulator adds it through two
       chained 24-bit accumulators in the same cycle
     - Not fixed. The product and the modulator word need registers of their own, which add a cycle
       of latency ahead of the modulator
