Operating point of the sample-reset control at ff and -40 C
===========================================================

At ff, 0.735 V and -40 C the dc operating point of the pfd and prop benches failed, with every node at NaN after gmin and source stepping, while tt, ss and ff at 25 C converged. The same srctl alone with ``en`` low failed in the same way, and a small change in one gate moved the failure between benches, so the cause is slow Newton convergence from the all-zero start rather than a floating node. Raising the dc iteration limit to 1000 (``.options itl1=1000``) lets both benches converge directly. While disabled, srctl also keeps the odd pair on the pump and sharing with v_cm, so the pump outputs always have a dc path.
