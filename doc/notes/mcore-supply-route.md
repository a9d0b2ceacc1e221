# VDD route through cdta1

When the capacitor bank moved from above the core to the free space under the divider, LVS found VDD shorted to the divider's low1 and rlow1 nets. The VDD route to the divider's top strap ran along a level computed halfway between cdta1's top and the bank, which had been above cdta1 and was now below it, so the Metal3 run crossed cdta1 and the channel.

The level is now taken above the higher of the two blocks (`layout/mcore.py`), and LVS matches again.
