* Schematic blocks of the core, for configurations that list only a drawn block
.include ../../spice/rstring.spice
.include ../../spice/tapsel.spice
.include ../../spice/finesel.spice
.include ../../spice/classab.spice
.include ../../spice/span.spice
.include ../../spice/refbuf.spice
.include ../../spice/bias.spice
.include ../../build/logic/cruvia_decode.spice
