Tank return through the bench supply
====================================

With a 50 pF return capacitor the 1 nH bench supply still carried part of the
tank current, and S21 at 2.44 GHz read 0.48 dB higher on a stiff rail than
with the bench supply (sparam bench at tt, before the fix). The supply's
share cut the tank's effective inductance and its Q. The return capacitor
is now 100 pF and the tank is centred at 2.47 GHz, which brings the
difference to 0.19 dB, held below 0.3 dB by the supply_return row.

History. The 0.19 dB and the tank centred at 2.47 GHz belong to the first
circuit's schematic. On the second drawing supply_return reads 0.078 dB at
typical (``signoff run signoff/lna.toml``), and the model bench of the same
run fits the tank at 2.552 GHz at typical.
