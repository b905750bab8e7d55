# Vernier steps grew faster than the ring at the slow corners

**Seen in** eight-stage Vernier runs against the ring with its samplers: four ring ticks over one step came out 11.6 at ss_1v62_125, 12.1 at ss_1v62_m40 and 14.8 at ff_1v98_m40.

**Cause.** The slow element was made slow with narrow devices (NMOS of 0.42 to 0.53 um). Narrow devices lose more drive at the slow corners, so the slow line's delay rose by 48% from typical to ss_1v62_125 against 39% for the fast line and the ring.

**Fix.** Both elements use the same inverters (0.65/1.3 um), and the step comes from two dummy inverter inputs on the slow line. The slow line then scales like the fast one (41% against 39%).
