* ---------------------------------------------------------------------------
* macro_tb.spice   Macro in its testbench environment
* ---------------------------------------------------------------------------
.include ../spice/boost_eq.spice
.include tb_env.spice

xmacro vdd 0 inp inn outp outn vcm iref boost3 boost2 boost1 boost0
+ trim4 trim3 trim2 trim1 trim0 boost_eq
