# Peak detector: guarded hold switches, not adopted

A second rework of the peak detector connected the tracker and the rest sink to Ch each through one small NMOS switch whose far side a guard parks on held in hold, replaced the latch by a NOR of the off sense and the blanking, drew the rest current and the tracker-off threshold from the same devices, and held the amplifier at its preset only for the first 0.35 us of a reset. In its block bench it held every pulse from 75 to 300 mV within 2 mV at tt, ss_cold and ff_hot, brought the hold leakage at ff_hot down to a few pA, and the loops bench at tt gave 72 deg at rest and 65 deg at 1.3 uA of tracking current, where the present cell gives 43 and -4.5 deg.

It was not adopted. Once the peak is found, Ch connects only to gates and open switches, so every hold voltage above vsh solves the operating point and the matrix is nearly singular. The loops bench then found no operating point for its CSA, pole and filter decks, which carry the peak detector as a load, and at ss_cold every deck failed; only a 1 Tohm shunt on every node made it converge. It also held 18.75 mV about 3.1 mV low at tt, against 1.6 mV for the present cell. The version is kept out of the tree. A DC path for Ch that does not leak in hold, or a found gate armed only after the tracker has risen well above its rest current, is the open step.
