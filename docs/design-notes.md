# pennon-ring: design notes

Each entry: what was run (bench, corner, view), what it showed, and for a failure its cause and
fix. Figures are from the schematic view (transistor netlists of spice/, kit models in ngspice 45)
unless an entry says otherwise. Runs named `tools/simrun CORNER DECK` are design runs with the
same models and netlists that `signoff` uses.

## First measurements (issue 2, section 2)

### Loss-resistor composite against temperature, and its noise
Run: `make res-tc CORNER=tt|slow|fast` (benches/res_tc.sp; the resistor corner is the sign-off
corner's: typ at tt, wcs at slow, bcs at fast). Schematic view.

| corner (res) | rsil 27 C | rhigh 27 C | composite 27 C | TC1 rsil | TC1 rhigh | TC1 composite | R(-40)/R(27) | R(85)/R(27) |
|---|---|---|---|---|---|---|---|---|
| tt (typ) | 17.17 k | 22.94 k | 40.10 k | +3097 ppm/K | -2319 ppm/K | -0.3 ppm/K | +0.52% | +0.51% |
| slow (wcs) | 19.57 k | 28.66 k | 48.22 k | +3097 | -2319 | -121 | +1.34% | -0.17% |
| fast (bcs) | 14.77 k | 17.22 k | 31.99 k | +3097 | -2319 | +182 | -0.72% | +1.55% |

- Both TC1 are kept by the kit's r3_cmc model (end-point slopes +3097 and -2319 ppm/K over
  -40..85 C against +3100 and -2300 in the model card); TC2 (+0.3 and +2.1 ppm/K2) bends the
  composite up by about 0.5% at both ends at tt.
- The rsil share was first 42.1% (rsil 1253 um): composite TC1 -38 ppm/K and a 0.79% span. The
  share that zeroes TC1 at tt is 42.8% (rsil 0.5 x 1274 um, rhigh 2.5 x 40.7 um), now in
  pr_stage and, halved, in pr_gm's Rs: span 0.52% at tt.
- At the resistor corners the composite's TC1 is -121 (wcs) and +182 ppm/K (bcs): the two
  materials' sheet resistances move by different factors, so the cancellation holds only at
  typ (design-review R8). Span over -40..85 C: 1.56% (wcs) and 2.27% (bcs) of R, hence of f,
  before the trim. This is the largest single term of the drift budget.
- Both resistors make full thermal noise in .noise: integrated output noise over 1..100 kHz
  against 4kTR gives 1.000 (rsil) and 1.001 (rhigh) at 27 C.
