# Model's sense energy missed most of a sense cycle

## Failure

The model's read energy was 4.87 pJ at tt against 7.58 pJ in the transistor read
(run model-corners at commit d981160), about a third low at every corner.

## Cause

The sense bench integrated the slice's supply only from SAE to the start of the
precharge, 0.17 pJ a slice. The amplifier's reset and the SR latch and DOUT
driver's charge fall largely outside that window, and the window covered a read
that pulled DOUT low, so the DOUT load's charge was never counted.

## Fix

The slice's energy is integrated over the whole read cycle, precharge included,
and averaged over a read that lowers DOUT and one that raises it: 0.59 pJ a slice
at tt. The model's read energy is then 11 to 20% below the transistors' at the five
corners (CI run at 1e77ebf). The rest has not been split by block.
