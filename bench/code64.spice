* ---------------------------------------------------------------------------
* code64.spice
* Trim code 64, loop closed, latch idle
* ---------------------------------------------------------------------------

vcode_high code_high 0 {vdd}
vcode_low  code_low  0 0
rtrim6     code_high trim6     1k
rtrim5     code_low  trim5     1k
rtrim4     code_low  trim4     1k
rtrim3     code_low  trim3     1k
rtrim2     code_low  trim2     1k
rtrim1     code_low  trim1     1k
rtrim0     code_low  trim0     1k
rloop_open code_low  loop_open 1k
rfire      code_low  fire      1k
