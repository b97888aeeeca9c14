# ctle bench measures

## What failed

The first ctle deck printed no figures. ngspice reported "can't parse 'vd'" and "no data saved for A.C. Small signal analysis", and the run was aborted.

## Cause

This ngspice build does not accept the two-node form vdb(a,b) in a .meas line. In batch mode even vdb(a) fails unless the vectors are named in a .save line. A .dc in the same deck, added to measure the operating point, also stopped the AC measures from printing.

## Fix

The deck saves the pad and output nodes and reads vdb on outp alone. The CTLE is symmetric and driven in antiphase, so outn is the exact mirror of outp and the ratio of gains is the differential one. A printed balance figure (outp against outn at 1 GHz) checks this and reads below 1e-11 dB. The operating point is not measured in this deck.
