Control logic and its bench
===========================

Failures met while building the control logic and its cocotb bench around the model.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - s differed from the modulator twin in 1,311 of 1,820 cycles of the first lock case, though the
       loop locked
     - The bench's clock started low, so what the harness took for the falling edge was the rising
       one, and the twin got every input one half period off
     - The clock starts high at the harness's time zero, which makes that instant reference edge 0
   * - The model stopped with a KeyError on its first call with the oscillator off
     - In the model as it stood then, a call of Loop.advance that ended exactly at a reference edge
       left that edge's late flag undecided, and the look-ahead that decides it dropped the entries
       it had decided
     - The harness stops its falling-edge call 1 fs short of the rising edge, so every reference edge
       is decided inside the call that starts at that edge
   * - With the preset raised by half the spread range, the target half a step between bands ended in
       cal_fail and never locked
     - The count error of 3 needed tap 6, and the raise took the tap to 7, past the last tap
     - cal_fail is decided on the count error alone, as before, and the raised tap stops at 6
