# Bitcell contacts too close to a mirrored neighbour

## Failure

The first drawn bitcell (4.62 x 1.80 um) passed DRC alone in the kit's KLayout deck
and in Magic's full rules. A mirrored tile of 2 columns by 3 rows of that cell, run
through `signoff run` with only drc and lvs on a scratch configuration
(build/signoff/bitcell-layout-tile), failed licon.2 (20 places in KLayout) and li.3
(28 places in KLayout, 96 in Magic) along every shared top and bottom edge.

## Cause

The cell placed the diffusion contacts of its edge sources 0.085 um from the edge,
so two mirrored cells would have them 0.17 um apart, exactly the minimum. Magic
writes contact cuts on a 10 nm grid, and a cut on a 5 nm position moves by 5 nm in
the GDS. The cuts landed 0.08 um from the edge, 0.16 um from their mirror image,
and the local interconnect around them moved with them.

## Fix

Every cut is placed on the 10 nm grid: diffusion and poly contacts at least
0.09 um and mcon at least 0.10 um from a shared edge. The pass gate moved up by
5 nm and the cell height grew to 1.81 um. The same tile, rebuilt from the final
cell (4.32 x 1.81 um), passes drc and lvs.
