# NMOS cascodes too soft for the loop gain

The first core used plain NMOS cascodes under the folded branch. The kit's `sg13_lv_nmos` keeps an
Early voltage of only 2 to 5 V even at long channel length, so the NMOS side of each output sat
near 25 MOhm and the open-loop gain fell short of the 76 dB that the gain budget in the
architecture (Budgets) takes for granted.

Fix: each NMOS cascode is regulated by a common-source booster on its fold node (`core`, 50 nA a
booster). The booster lifts the output resistance of that side about 20 times, and its
gate-source voltage sets the fold nodes near 0.2 V, where the output chopper's switches still
turn fully on.
