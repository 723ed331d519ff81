Charge pump current lost in the source switches
===============================================

The first cut of the pump delivered 32 uA a side instead of the 50 uA set by its 1:2 mirrors. Each current source sat above its source switch, and the drop of about 50 mV across the on switch came straight off the gate drive of a device running near weak inversion, which cut its current by a third. Each reference leg now has an always-on copy of the switch at the same current density (``Nrefs``, ``Nrems``, ``Nprs``), so the drop appears in the diode as well and cancels. The pump then gives 45 uA sourcing and 49 uA sinking at 0.35 V (scratch pulse run at tt, schematic).
