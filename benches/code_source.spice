* Static bank code for benches, with the complementary lines that the kit inverters drive
.subckt code_source b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vdd vss code=32
vb0 b0 vss {vdd * (floor(code / 1) % 2)}
vb1 b1 vss {vdd * (floor(code / 2) % 2)}
vb2 b2 vss {vdd * (floor(code / 4) % 2)}
vb3 b3 vss {vdd * (floor(code / 8) % 2)}
vb4 b4 vss {vdd * (floor(code / 16) % 2)}
vb5 b5 vss {vdd * (floor(code / 32) % 2)}
vbb0 bb0 vss {vdd * (1 - floor(code / 1) % 2)}
vbb1 bb1 vss {vdd * (1 - floor(code / 2) % 2)}
vbb2 bb2 vss {vdd * (1 - floor(code / 4) % 2)}
vbb3 bb3 vss {vdd * (1 - floor(code / 8) % 2)}
vbb4 bb4 vss {vdd * (1 - floor(code / 16) % 2)}
vbb5 bb5 vss {vdd * (1 - floor(code / 32) % 2)}
.ends code_source
