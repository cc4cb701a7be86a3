"""The filter's delay from A to AD (input buffer and chain), measured alone."""
from juxel.benches import setfilt, spice


def delays(head, netlist, vdd, folder):
    stop = setfilt.T0 + setfilt.LONG + setfilt.SETTLE
    deck = f"""* chain delay of {setfilt.CELL}, measured alone
{head}
.include {netlist}
VDD vdd 0 {vdd}
VSS vss 0 0
VA a 0 PWL(0 0 {setfilt.T0:.6g} 0 {setfilt.T0 + setfilt.EDGE:.6g} {vdd} {setfilt.T0 + setfilt.LONG:.6g} {vdd} {setfilt.T0 + setfilt.LONG + setfilt.EDGE:.6g} 0)
X1 a y vdd vss {setfilt.CELL}
CL y 0 {setfilt.CLOAD}
.tran 5p {stop:.6g}
.control
run
meas tran ta1 when v(a)={vdd / 2} cross=1
meas tran td1 when v(x1.ad)={vdd / 2} cross=1
meas tran ta2 when v(a)={vdd / 2} cross=2
meas tran td2 when v(x1.ad)={vdd / 2} cross=2
.endc
.end
"""
    f = spice.run(deck, folder, "chain", ["ta1", "td1", "ta2", "td2"])
    return {"rise_ps": (f["td1"] - f["ta1"]) * 1e12, "fall_ps": (f["td2"] - f["ta2"]) * 1e12}
