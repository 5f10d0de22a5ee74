# ------------------------------------------------------------------------------
# integrators.py   sizes of both integrator networks
# ------------------------------------------------------------------------------
from pathlib import Path

from sheet_network import Sch

XSCHEM = Path(__file__).resolve().parents[2] / 'xschem'
VS='VSS'; VD='VDDD'
def tg(s, name, a, b, ph, phb, w, l, note=None, ng=1):
    s.mos('nmos', 'M'+name+'N', a, ph, b, VS, w, l, ng=ng, note=note)
    s.mos('pmos', 'M'+name+'P', a, phb, b, VD, w, l, ng=ng)

# ---------------- int1_sc
s = Sch('int1_sc.sch   first integrator capacitors and switches')
ports = [('in','VINP'),('in','VINN'),('in','VREFP'),('in','VREFN'),('in','VCM'),('in','VCMI'),('in','X2P'),('in','X2N'),
         ('io','SUMP'),('io','SUMN'),('io','OUTP'),('io','OUTN'),('io','AMPINP'),('io','AMPINN'),('io','AMPOUTP'),('io','AMPOUTN'),
         ('in','P1'),('in','P1B'),('in','P1E'),('in','P1EB'),('in','P2'),('in','P2B'),('in','P2E'),('in','P2EB'),
         ('in','P2Y'),('in','P2YB'),('in','P2N'),('in','P2NB'),('in','P1M'),('in','P1MB'),('in','P2M'),('in','P2MB'),
         ('in','CH'),('in','CHB'),('in','RST'),('in','RSTB'),('io','VDDD'),('io','VSS')]
s.pins(ports)
for side, other in (('P','N'),('N','P')):
    top, bot = 'TOP'+side, 'BOT'+side
    s.cap('CS'+side, top, bot, '25.82u', '25.82u', note='Cs 1 pF, kT/C budget 11.4 uVrms quiet')
    for k in range(5):
        s.cap('CI%s%d'%(side,k), 'SUM'+side, 'OUT'+side, '25.82u', '25.82u', note='Ci unit %d of 5, a1 = b1 = 0.2'%(k+1) if k==0 else None)
    tg(s, 'IN'+side, bot, 'VIN'+side, 'P1', 'P1B', '16u', '0.3u', note='L 0.3u lowest Ron at ss, 1.8k worst')
    dac_hi = 'P2YB' if side=='P' else 'P2NB'
    dac_lo = 'P2N' if side=='P' else 'P2Y'
    s.mos('pmos', 'MRP'+side, bot, dac_hi, 'VREFP', VD, '8u', '0.13u', ng=2, note='500 ohm at 0.9 V, ss, in series with Cs in p2')
    s.mos('nmos', 'MRN'+side, bot, dac_lo, 'VREFN', VS, '8u', '0.13u', ng=2, note='500 ohm at 0.3 V, ss')
    # The top plate jumps with its bottom plate when p2 starts, up to 0.9 V,
    # where an NMOS alone is cut off at ss and -40 C: the PMOS half carries
    # the charge there, and the pair conducts alike both ways.
    tg(s, 'TC'+side, top, 'VCMI', 'P1E', 'P1EB', '4u', '0.13u', note='top plate at VCMI, opens first')
    tg(s, 'TS'+side, top, 'SUM'+side, 'P2E', 'P2EB', '4u', '0.13u', note='800 ohm at 0.3 V, ss; PMOS above 0.6 V')
    s.par('CW'+bot, bot, VS, '10f', note='wire and MIM bottom plate')
    s.par('CW'+top, top, VS, '5f')
    # resonator units, crossed into the other summing node
    for k in range(4):
        rt, rb = 'RT%s%d'%(side,k), 'RB%s%d'%(side,k)
        p1, p1b, p2, p2b = ('P1','P1B','P2','P2B') if k==0 else ('P1M','P1MB','P2M','P2MB')
        p1e, p2e = ('P1E','P2E') if k==0 else ('P1M','P2M')
        p1eb, p2eb = ('P1EB','P2EB') if k==0 else ('P1MB','P2MB')
        s.cap('CR%s%d'%(side,k), rt, rb, '1.29u', '1.29u', note='Cr unit 2.5 fF, g = 0.0005 each' if k==0 else None)
        tg(s, 'RX%s%d'%(side,k), rb, 'X2'+side, p1, p1b, '1u', '0.3u', note='samples x2' if k==0 else None)
        tg(s, 'RC%s%d'%(side,k), rb, 'VCM', p2, p2b, '1u', '0.3u')
        tg(s, 'RT%s%d'%(side,k), rt, 'VCMI', p1e, p1eb, '0.5u', '0.13u')
        tg(s, 'RS%s%d'%(side,k), rt, 'SUM'+other, p2e, p2eb, '0.5u', '0.13u', note='polarity crossed' if k==0 else None)
        s.par('CW'+rt, rt, VS, '2f'); s.par('CW'+rb, rb, VS, '3f')

# Choppers of ota1. CH low passes SUMP to the inverting input and each OTA
# output to the integrator output of its own side; CH high crosses both, so
# the loop sign holds and the OTA's offset and flicker alternate every clock.
for side, other in (('P','N'),('N','P')):
    s.mos('nmos', 'MCI%sS'%side, 'SUM'+side, 'CHB', 'AMPIN'+other, VS, '20u', '0.3u', ng=4,
          note='95 ohm at VCMI, ff: 8kTR is input noise' if side=='P' else None)
    s.mos('nmos', 'MCI%sX'%side, 'SUM'+side, 'CH', 'AMPIN'+side, VS, '20u', '0.3u', ng=4)
    tg(s, 'CO%sS'%side, 'AMPOUT'+side, 'OUT'+side, 'CHB', 'CH', '48u', '0.3u', ng=8,
       note='L 0.3u lowest Ron mid-rail at ss; pole 5x p1 crossover' if side=='P' else None)
    tg(s, 'CO%sX'%side, 'AMPOUT'+side, 'OUT'+other, 'CH', 'CHB', '48u', '0.3u', ng=8)
    s.par('CWAMPIN'+side, 'AMPIN'+side, VS, '5f'); s.par('CWAMPOUT'+side, 'AMPOUT'+side, VS, '10f')

# reset: outputs shorted, summing nodes to VCMI, Ci left alone
tg(s, 'ZO', 'OUTP', 'OUTN', 'RST', 'RSTB', '4u', '0.3u', note='clamps the OTA while its inputs are tied')
tg(s, 'ZSP', 'SUMP', 'VCMI', 'RST', 'RSTB', '1u', '0.3u', note='summing node to VCMI in reset')
tg(s, 'ZSN', 'SUMN', 'VCMI', 'RST', 'RSTB', '1u', '0.3u')
s.write(XSCHEM / 'int1_sc.sch')

# ---------------- int2_sc
s = Sch('int2_sc.sch   second integrator capacitors and switches')
ports = [('in','X1P'),('in','X1N'),('in','VREFP'),('in','VREFN'),('in','VCM'),('in','VCMI'),
         ('io','SUMP'),('io','SUMN'),('io','OUTP'),('io','OUTN'),
         ('in','P1'),('in','P1B'),('in','P1E'),('in','P1EB'),('in','P2'),('in','P2B'),('in','P2E'),('in','P2EB'),
         ('in','P2Y'),('in','P2YB'),('in','P2N'),('in','P2NB'),('in','RST'),('in','RSTB'),('io','VDDD'),('io','VSS')]
s.pins(ports)
for side, other in (('P','N'),('N','P')):
    at, ab, dt, db = 'AT'+side, 'AB'+side, 'DT'+side, 'DB'+side
    s.cap('CSA'+side, at, ab, '11.55u', '11.55u', note='Cs2a 0.2 pF, a2 = 0.4')
    s.cap('CSB'+side, dt, db, '7.30u', '7.30u', note='Cs2b 0.08 pF, b2 = 0.16')
    s.cap('CI'+side, 'SUM'+side, 'OUT'+side, '18.26u', '18.26u', note='Ci2 0.5 pF')
    tg(s, 'AX'+side, ab, 'X1'+side, 'P1', 'P1B', '4u', '0.3u', note='7k worst, 1.4 ns with Cs2a')
    tg(s, 'AC'+side, ab, 'VCM', 'P2', 'P2B', '4u', '0.3u')
    tg(s, 'AT'+side, at, 'VCMI', 'P1E', 'P1EB', '1u', '0.13u', note='top plates switch both ways, as in int1_sc')
    tg(s, 'AS'+side, at, 'SUM'+side, 'P2E', 'P2EB', '1u', '0.13u')
    tg(s, 'DC'+side, db, 'VCM', 'P1', 'P1B', '2u', '0.3u')
    dac_hi = 'P2YB' if side=='P' else 'P2NB'
    dac_lo = 'P2N' if side=='P' else 'P2Y'
    s.mos('pmos', 'MRP'+side, db, dac_hi, 'VREFP', VD, '2u', '0.13u')
    s.mos('nmos', 'MRN'+side, db, dac_lo, 'VREFN', VS, '2u', '0.13u')
    tg(s, 'DT'+side, dt, 'VCMI', 'P1E', 'P1EB', '1u', '0.13u')
    tg(s, 'DS'+side, dt, 'SUM'+side, 'P2E', 'P2EB', '1u', '0.13u')
    for n, c in ((at,'3f'),(ab,'5f'),(dt,'3f'),(db,'5f')):
        s.par('CW'+n, n, VS, c)

# reset, as in int1_sc
tg(s, 'ZO', 'OUTP', 'OUTN', 'RST', 'RSTB', '2u', '0.3u', note='clamps the OTA while its inputs are tied')
tg(s, 'ZSP', 'SUMP', 'VCMI', 'RST', 'RSTB', '1u', '0.3u', note='summing node to VCMI in reset')
tg(s, 'ZSN', 'SUMN', 'VCMI', 'RST', 'RSTB', '1u', '0.3u')
s.write(XSCHEM / 'int2_sc.sch')
