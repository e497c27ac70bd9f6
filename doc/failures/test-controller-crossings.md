# Two faults of the test controller's first cut

Read in the RTL while the flow was being set up, before any bench ran:

- test_en and test_hi are synchronised bit by bit, so a change of both pins together can show a passing mix for one
  reference cycle, and force_hi and force_lo were decoded straight from it. Going from forced high to normal mode could
  close the low force switch for 10 ns. Fix: the force outputs change only once the synchronised mode has held for a
  cycle.
- With fb stopped, ack never rose, so the drain state saw ack low at once and gave out the last window's count as
  valid. Fix: a window's code is captured only after ack has been seen high during that window, so with a dead ring
  code_valid stays low.
