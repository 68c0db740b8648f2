* kit pad diodes with the project's rail clamp

* A reference for the datasheet, not a product part. The diode subcircuits
* come from the kit's ESD library, which the diode corner library already
* includes, so it must not be included again here.
.subckt kit_pad PAD VDD VSS
Xup VDD PAD VSS diodevdd_2kv
Xdown VDD PAD VSS diodevss_2kv
Xtrigger VDD VSS GATE trigger
Xclamp VDD GATE VSS clamp
.ends kit_pad

* Include the leaf netlists of the trigger and the clamp. ngspice expands
* every instance before it takes a .if branch, so a deck that does not
* instantiate kit_pad still needs them, and signoff replaces them by its own.
.include ../build/trigger.spice
.include ../build/clamp.spice
