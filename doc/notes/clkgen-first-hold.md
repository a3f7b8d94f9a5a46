# havris_clkgen: runt hold at the release of reset

## 1. Symptom

In the first reset runs of the core, ph_hold rose as soon as rst_n was released and fell at the
next clk edge: a 5 ns hold when reset ended 4.5 ns before a rising edge, 24.5 ns when it ended 24.5 ns
before one. The summing node sump reached 1.82 V during such a hold at tt, and
the next stage would have read a residue of capacitors that never sampled.

## 2. Cause

The divider resets into the hold cycle, and the hold request was gated by rst_n alone, so the
remainder of that cycle became a hold. The hold tail, which stretches each hold past its clk
edge, also made a runt at the start of the first sample cycle when the gate was moved to that
edge.

## 3. Fix

A set-reset latch (run) is cleared by reset and set by the first compare phase. It gates the hold
request and the ph_hold driver in place of rst_n, so the first hold after reset follows a whole
sample and compare phase, whenever reset ends. The clkgen bench reads the same gaps and ph_hold
leads as before (least gap 0.678, 0.933 and 0.490 ns, ph_hold lead 5.09, 8.32 and 3.63 ns at tt,
ss_cold and ff_hot).
