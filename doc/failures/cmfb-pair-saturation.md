# Common-mode feedback lost its gain at the ends of the filter range

With 30 kohm of degeneration in each sense pair, the pump bench settled the filter common mode 90 mV below vcm when fp minus fn was 0.5 V, and fp fell to 0.21 V.

Each pair compares one filter node with vcm, so at 0.25 V from vcm both pairs were fully steered and the common-mode gain collapsed.

The degeneration was raised to 50 kohm, so each pair stays linear to about 0.33 V from vcm. The common mode now stays within 30 mV of vcm for fp minus fn of plus and minus 0.5 V at every corner. The phase margin did not change much, because the loop is dominated by the filter's own capacitance.
