"""Types out cells/hb_splitter.spice; edit this script, not its output."""

from netlist import inverter, mos, number as fmt, write

L = []
a = L.append
N, P, NL, PL = 'nfet_01v8', 'pfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8_lvt'
UL, UW = 1, 4
ML, MW = 8, 4          # out mirror unit
SL, SW = 0.5, 1        # code switch
codes = ' '.join('CODE%d' % k for k in range(14))
a('.subckt hb_splitter VDD VSS PD BOOST %s IM_SPL IB IB2' % codes)
a('')
a('* ladder, common gate vg, im pulled out at IM_SPL')
a('* every unit is its own instance so that each draws its own mismatch')
for k in range(13, -1, -1):
    n = 'IM_SPL' if k == 13 else 'n%d' % k
    note = 'unit, w/l 1/4 keeps the msb legs in strong inversion' if k == 13 else None
    a(mos('leg%da' % k, 'm%d' % k, 'vg', n, 'VSS', N, UL, UW, note=note))
    a(mos('leg%db' % k, 'd%d' % k, 'vg', 'm%d' % k, 'VSS', N, UL, UW))
    if k > 0:
        nn = 'n%d' % (k-1)
        a(mos('ser%d' % k, nn, 'vg', n, 'VSS', N, UL, UW))
a(mos('terma', 'mt', 'vg', 'n0', 'VSS', N, UL, UW))
a(mos('termb', 'dt', 'vg', 'mt', 'VSS', N, UL, UW))
a('')
a('* code switches')
for k in range(13, -1, -1):
    a(mos('swo%d' % k, 'out', 'CODE%d' % k, 'd%d' % k, 'VSS', NL, SL, SW, note='lvt for overdrive with out near vdd - 0.8 v' if k == 13 else None))
    a(mos('swd%d' % k, 'dump', 'cb%d' % k, 'd%d' % k, 'VSS', NL, SL, SW))
a(mos('swt', 'dump', 'VDD', 'dt', 'VSS', NL, SL, SW, note='always on, matches the leg drains'))
for k in range(13, -1, -1):
    L += inverter('icb%d' % k, 'CODE%d' % k, 'cb%d' % k)
a('')
a('* out mirror')
a(mos('pout', 'out', 'og', 'VDD', 'VDD', PL, ML, MW, note='32 um2 for 3% at code 64'))
a(mos('pib', 'IB', 'og', 'VDD', 'VDD', PL, ML, MW))
a(mos('pib2', 'IB2', 'og', 'VDD', 'VDD', PL, ML, MW))
a('* the diode connection opens under pd, so that out can rest at vss')
a(mos('ogn', 'og', 'pdb', 'out', 'VSS', NL, 0.5, 0.42))
a(mos('ogp', 'og', 'PD', 'out', 'VDD', P, 0.5, 0.42, note='not lvt, which leaks 17 na under pd at ff_hot'))
a(mos('ogoff', 'og', 'pdb', 'VDD', 'VDD', P, 0.5, 0.42))
a('')
a('* dump load, off during boost so that the join carries all of dump into out')
a(mos('pdump', 'dump', 'dg', 'VDD', 'VDD', PL, ML, MW, note='same as xpout, so dump sits where out does'))
a(mos('dgn', 'dg', 'diode', 'dump', 'VSS', NL, 0.5, 0.42))
a(mos('dgp', 'dg', 'diodeb', 'dump', 'VDD', P, 0.5, 0.42))
a(mos('dgoff', 'dg', 'diode', 'VDD', 'VDD', P, 0.15, 0.42))
a(mos('dion1', 'diode', 'PD', 'VSS', 'VSS', N, 0.5, 0.42))
a(mos('dion2', 'diode', 'BOOST', 'VSS', 'VSS', N, 0.5, 0.42))
a(mos('diop1', 'diom', 'PD', 'VDD', 'VDD', P, 0.5, 0.84))
a(mos('diop2', 'diode', 'BOOST', 'diom', 'VDD', P, 0.5, 0.84))
L += inverter('idio', 'diode', 'diodeb')
a('')
a('* join, tapered')
a('* jn falls through a starved pull-down, so the join opens over a few hundred ns after boost')
a(mos('join', 'out', 'jn', 'dump', 'VSS', NL, 0.5, 2, note='carries up to im'))
a(mos('jnp', 'jn', 'boostb', 'VDD', 'VDD', P, 0.5, 0.84))
a(mos('jnn', 'jn', 'boostb', 'VSS', 'VSS', N, 15, 0.42, note='starved, sets the taper'))
a('xcjn jn VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pf')
L += inverter('ibst', 'BOOST', 'boostb')
L += inverter('ipd', 'PD', 'pdb')
a('')
a('* gate bias')
a('* out and dump copies always sum to im/16, which sets vg on two stacked diodes')
a(mos('vgo', 'vg', 'og', 'VDD', 'VDD', PL, 16, 0.5, note='about 1/16 of xpout'))
a(mos('vgd', 'vg', 'dg', 'VDD', 'VDD', PL, 16, 0.5))
a(mos('vg1', 'vg', 'vg', 'vgm', 'VSS', N, UL, UW))
a(mos('vg2', 'vgm', 'vgm', 'vgs', 'VSS', N, UL, UW))
a(mos('vgcut', 'vgs', 'pdb', 'VSS', 'VSS', N, 1, 0.42, note='opens the stack under pd, long against leakage at ff_hot'))
a('')
a('* power-down levels')
a('* under pd the ladder is turned fully on with every node at vss, because ladder nodes that hang')
a('* between off devices leave ss_cold without an operating point. vg then starts high at wake.')
a(mos('vgon', 'vg', 'pdb', 'VDD', 'VDD', P, 0.5, 0.42))
a(mos('imoff', 'IM_SPL', 'PD', 'VSS', 'VSS', N, 0.5, 0.42))
a(mos('outoff', 'out', 'PD', 'VSS', 'VSS', N, 0.5, 0.42))
a(mos('dumpoff', 'dump', 'PD', 'VSS', 'VSS', N, 0.5, 0.42))
a('')
a('* wire loads')
for n in ('out', 'dump', 'vg', 'IM_SPL'):
    a('cw_%s %s VSS 10f' % (n.lower(), n))
a('.ends hb_splitter')
write(__file__, L)
