* kit pad diodes with the project's rail clamp

* A reference for the datasheet, not a product part. The diode subcircuits
* come from the kit's ESD library, which the diode corner library already
* includes, so this file must not include it again.
.subckt kit_pad PAD VDD VSS
Xup VDD PAD VSS diodevdd_2kv
Xdown VDD PAD VSS diodevss_2kv
Xtrigger VDD VSS GATE trigger
Xclamp VDD GATE VSS clamp
.ends kit_pad
