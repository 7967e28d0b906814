#!/usr/bin/env python3
"""Ring leaf sheets: megring_ringbias, megring_stage and megring_tap."""

from sheet import Sheet

SCRIPT = "ring_sheets.py"

# SIZES, um
PARAMETERS = dict(
    wr=2,
    lr=2,
    wd=25,
    lun=1,
    nsn=4,
    ngd=4,
    wm=8.75,
    ngm=1,
    wpd=24,
    lup=0.5,
    nsp=3,
    ngpd=2,
    wsp=17.6,
    ngsp=1,
    wsn=5,
    ngsn=1,
    wip=6,
    lip=0.2,
    win=3,
    lin=0.2,
    wst=1,
    lst=0.13,
    wt1p=0.5,
    lt1p=0.5,
    wt1n=0.3,
    lt1n=0.5,
    wt2p=1.0,
    wt2n=0.5,
    cwire='5f',
    cwbias='20f',
    ctap='15f',
)


def ringbias(P):
    sh = Sheet()
    for k, (kind, net) in enumerate((('ipin', 'iin'), ('opin', 'vsp'), ('opin', 'vsn'), ('iopin', 'vdd'), ('iopin', 'vss'))):
        sh.port(kind, net, -300 + 40 * k)
    sh.res('R1', 'iin', 'vsn', P['wr'], P['lr'], 'vss', '', x=0, y=-300)
    n = P['nsn']
    nodes = ['vsn'] + [f'md{k}' for k in range(1, n)] + ['vss']
    for k in range(n):
        sh.mos('nmos', f'MD{k}', nodes[k], 'vsn', nodes[k + 1], 'vss', P['wd'], P['lun'], P['ngd'], '', x=200, y=-300 + 120 * k)
    nodes = ['vsp'] + [f'mm{k}' for k in range(1, n)] + ['vss']
    for k in range(n):
        sh.mos('nmos', f'MM{k}', nodes[k], 'vsn', nodes[k + 1], 'vss', P['wm'], P['lun'], P['ngm'], '', x=450, y=-300 + 120 * k)
    m = P['nsp']
    nodes = ['vsp'] + [f'mp{k}' for k in range(1, m)] + ['vdd']
    for k in range(m):
        sh.mos('pmos', f'MP{k}', nodes[k], 'vsp', nodes[k + 1], 'vdd', P['wpd'], P['lup'], P['ngpd'], '', x=700, y=-300 + 120 * k)
    sh.note('rppd in series with the mirror output adds no noise to the ring current. It only gives iin its own net.', -220, -420)
    sh.note(f"Diode: {n} units of {P['wd']:g}/{P['lun']:g} um in series, {n * P['wd'] * P['lun']:g} um2 of gate.", 180, -400)
    sh.note('Starve NMOS is one such unit, so the mirror ratio holds over corners and temperature.', 180, -380)
    sh.note(f"vsp branch, {P['wm'] / P['wd'] * 100:.0f} uA at 100 uA in", 430, -360)
    sh.note(f"PMOS diode, {m} units of {P['wpd']:g}/{P['lup']:g} um in series", 680, -340)
    sh.write('megring_ringbias', SCRIPT)


def stage(P):
    sh = Sheet()
    for k, (kind, net) in enumerate((('ipin', 'in'), ('opin', 'out'), ('ipin', 'vsp'), ('ipin', 'vsn'), ('ipin', 'rst_n'), ('iopin', 'vdd'), ('iopin', 'vss'))):
        sh.port(kind, net, -300 + 40 * k)
    sh.mos('pmos', 'MSP', 'np', 'vsp', 'vdd', 'vdd', P['wsp'], P['lup'], P['ngsp'], '', x=100, y=-240)
    sh.mos('pmos', 'MP', 'out', 'in', 'np', 'vdd', P['wip'], P['lip'], 1, '', x=100, y=-120)
    sh.mos('nmos', 'MN', 'out', 'in', 'nn', 'vss', P['win'], P['lin'], 1, '', x=100, y=0)
    sh.mos('nmos', 'MSN', 'nn', 'vsn', 'vss', 'vss', P['wsn'], P['lun'], P['ngsn'], '', x=100, y=120)
    sh.mos('pmos', 'MST', 'out', 'rst_n', 'vdd', 'vdd', P['wst'], P['lst'], 1, '', x=400, y=-120)
    sh.note('Starve devices are single units of the bias stacks.', 180, -280)
    sh.note(f"Inverter at L = {P['lin']:g} um for a low threshold, wide enough that the starve devices set the current", 180, -140)
    sh.note('Start device. Holds out high while rst_n is low. Tied off in every stage but stage 0, to even out the loads.', 380, -200)
    sh.write('megring_stage', SCRIPT)


def tap(P):
    sh = Sheet()
    for k, (kind, net) in enumerate((('ipin', 'in'), ('opin', 'out'), ('iopin', 'vdd'), ('iopin', 'vss'))):
        sh.port(kind, net, -300 + 40 * k)
    sh.mos('pmos', 'MP1', 'mid', 'in', 'vdd', 'vdd', P['wt1p'], P['lt1p'], 1, '', x=100, y=-120)
    sh.mos('nmos', 'MN1', 'mid', 'in', 'vss', 'vss', P['wt1n'], P['lt1n'], 1, '', x=100, y=0)
    sh.mos('pmos', 'MP2', 'out', 'mid', 'vdd', 'vdd', P['wt2p'], 0.13, 1, '', x=350, y=-120)
    sh.mos('nmos', 'MN2', 'out', 'mid', 'vss', 'vss', P['wt2n'], 0.13, 1, '', x=350, y=0)
    sh.note('First inverter long and narrow. It loads the ring node lightly and limits crowbar current on slow ring edges.', 60, -220)
    sh.note('Second inverter drives one flip-flop D input and the tap wire.', 330, -180)
    sh.write('megring_tap', SCRIPT)


if __name__ == "__main__":
    ringbias(PARAMETERS)
    stage(PARAMETERS)
    tap(PARAMETERS)
