Isolated p-well junctions and the extraction
============================================

Revision 2 carried the junction of each follower's isolated p-well with the
kit's ``isolbox`` device. Magic extracts no such device, and signoff will not
extract a cell whose schematic holds one unless the project hands in its own
extraction, which would then have to match a layout in which LVS finds no
isolbox.

The isolbox devices left the schematic. LVS now checks each follower's bulk on
its source, and the junctions are in neither netlist. On the schematic they
added 0.19 dB to the least S21 at tt (runs/well-junction), so the extracted
figures read about that much low at the band edge.
