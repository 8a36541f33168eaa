* BOMAC as its Verilog-A model, for decks written like the transistor testbenches
* The card bomac_model, with its parameters, comes from the model bench's run folder.
.subckt bomac vdd vss inp inn out ibias en
Nmodel vdd vss inp inn out ibias en bomac_model
.ends bomac
