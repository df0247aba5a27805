# Dummies on the bias lines

The end dummies of the matched rows first shared the gate strap of their row, with drain, source and body on the
supply. Netgen drops only dummies whose every terminal is on one net, so each row's pair of dummies stood as one
more device on vbp, vbc, vbs or vbn, and the match failed with 16 devices of each type against 14 (`signoff run
signoff/cco_pair.toml --only drc,lvs`, layout view).

The gate strap now runs between the dummies only, and metal1 over each dummy ties its gate to its drain and source,
which the channel takes to vdd or vss. The dummies no longer load the bias lines either.
