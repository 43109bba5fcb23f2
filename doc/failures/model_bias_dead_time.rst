Model bias that starts with the supply
======================================

The model's bias was first a first-order rise from the moment the supply
passed a threshold. The bias block at typical, run in plain ngspice with the
corner's header during design, showed the core current
near zero until 1.3 us, 0.3 us after the 1 us supply ramp had ended, and
then a rise with a time constant of 0.15 us, because the reference waits
for its start-up and the cascode divider's bypass to charge. Fitted to the
10 % and 99 % points, that form put the threshold at 1.7998 V, the very
top of the ramp, so the model would never have biased at a slightly lower
supply. The model now holds a dead time. The bias is timed from the
supply's 90 % point, as the start-up row is, and the fit gives a dead time
of 0.41 us and a time constant of 0.145 us at typical, with a model settling
time of 1.08 us against 1.07 us for the block (model bench, signoff run
signoff/lna.toml).
