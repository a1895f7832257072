# Spolt: review table

One row for each finding of the plan's design review ("Spolt: design review of the plan",
D1 to D14) and of the second review of the plan (issue "Cases from a second review of the
plan", cases R1 to R4), naming the bench, test or recorded run that answers it and its
latest result. "Not run yet" rows say why. Results name their run; all are schematic
(nothing is drawn yet).

RESULTS_TABLE
