# Model temperature term: the reference resistors' heads

The first fits of the model over temperature put the kit's body coefficients of res_high_po (514 ppm/K and 1.22 ppm/K2 about 30 C) on the whole reference resistance. Linear residuals on the sense and fixed delays then missed a held-out temperature by 0.4 to 0.9 % at tt in a first exploration of hand runs, and no choice of residual terms brought that under 0.3 %.

Cause: the kit models res_high_po as a body with those coefficients in series with two heads (345.8 Ohm um, over the width plus 0.156 um) that have no temperature term. At the drawn 1.41 x 4.25 um segments the heads are 221 of 1,258 Ohm, so the body's share is 0.824, and the whole-resistor term overstated the reference stages' temperature coefficient by a fifth.

Fix: the structural term carries the body's share (REF_BODY_SHARE = 0.824, from the kit's geometry at nominal; 0.826 and 0.821 with high and low passives). The residuals are linear on the sense, reference and fixed delays. The held-out temperature then agrees within 0.072 % at tt (0 C), 0.031 % at ss_cold (27 C) and 0.175 % at ff_hot (27 C) in the model bench (make model-params at commit e581764). Those hand runs were made without ngspice's kit compatibility mode (hsa), so their figures are not quoted beyond this note.
