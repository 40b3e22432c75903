# Offset bench's sense-time measures had no end time

## Failure

The sa_offset bench measured the sense time from the second rising edge of SAE to
the first DOUT and q edge after 9.9 ns, with no end time. A read whose DOUT never
moved before the sample time could take an edge that came later, up to the end of
the run, instead of failing.

## Cause

The measures were written as trigger and target pairs counted from time zero. A
trigger and target pair in ngspice takes a delay but no end time.

## Fix

The bench now finds the second SAE edge between 9.9 and 10.5 ns, and then each
DOUT and q edge between that SAE edge and the sample time at 11.4 ns. A run in
which one of these edges is missing fails. On a scratch copy that closed the
window at 10.2 ns, before DOUT moves, signoff reported that the DOUT and q
measures found nothing and failed the run. At tt the sense time is 0.503 ns,
against 0.501 ns with the old measures (sense amplifier configuration,
`signoff sim`).
