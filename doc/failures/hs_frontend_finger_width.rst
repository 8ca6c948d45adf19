Wide PMOS fingers in hs_frontend
================================

While tuning the trim at tt, widening the trim5 diode segment MPC1 from 21.7 um to 26.5 um on one finger lowered its current instead of raising it. A sweep of a diode-connected sg13_lv_pmos (L 5 um, same current density) showed VSG rising by 3 mV from W 2 um to 18 um and by a further 43 mV at 30 um, all on one finger.

Every PMOS in hs_frontend and hs_bias now keeps its fingers at 10 um or less (ng is raised for wider devices).
