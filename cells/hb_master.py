"""Types out cells/hb_master.spice; edit this script, not its output."""

from pathlib import Path

from netlist import mos, number as fmt
L = []
a = L.append
N, P, NL, PL = 'nfet_01v8', 'pfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8_lvt'
def inv(name, i, o, note='l=0.5 keeps leakage near 1 na at ff_hot under pd'):
    a(mos(name+'n', o, i, 'VSS', 'VSS', N, 0.5, 0.42, note=note))
    a(mos(name+'p', o, i, 'VDD', 'VDD', P, 0.5, 0.84))
def nor2(name, i1, i2, o):
    a(mos(name+'n1', o, i1, 'VSS', 'VSS', N, 0.5, 0.42))
    a(mos(name+'n2', o, i2, 'VSS', 'VSS', N, 0.5, 0.42))
    a(mos(name+'p1', name+'_m', i1, 'VDD', 'VDD', P, 0.5, 0.84))
    a(mos(name+'p2', o, i2, name+'_m', 'VDD', P, 0.5, 0.84))
def nor3(name, i1, i2, i3, o):
    a(mos(name+'n1', o, i1, 'VSS', 'VSS', N, 0.5, 0.42))
    a(mos(name+'n2', o, i2, 'VSS', 'VSS', N, 0.5, 0.42))
    a(mos(name+'n3', o, i3, 'VSS', 'VSS', N, 0.5, 0.42))
    a(mos(name+'p1', name+'_m1', i1, 'VDD', 'VDD', P, 0.5, 0.84))
    a(mos(name+'p2', name+'_m2', i2, name+'_m1', 'VDD', P, 0.5, 0.84))
    a(mos(name+'p3', o, i3, name+'_m2', 'VDD', P, 0.5, 0.84))

RPAIR = 35   # each half of the widlar resistor, um
RT = 124
a('.subckt hb_master VDD VSS PD READY IM_SPL IM_P IM_N BOOST RAISE')
a('')
a('* widlar core')
a(mos('mref', 'vgn', 'vgn', 'VSS', 'VSS', N, 2, 16, note='w/l 8 keeps the pair near weak inversion'))
a(mos('mpair', 'vgp', 'vgn', 'nr', 'VSS', N, 2, 16, m=8, note='eight units of xmref'))
a('xrpair1 nr nrm VSS sky130_fd_pr__res_high_po w=0.35 l=%s $ two halves set im near 1 ua' % fmt(RPAIR))
a('xrpair2 nrm VSS VSS sky130_fd_pr__res_high_po w=0.35 l=%s' % fmt(RPAIR))
a(mos('pref', 'vgn', 'vgp', 'VDD', 'VDD', P, 4, 1, m=8, note='eight units of im/8, strong inversion for matching'))
a(mos('pdio', 'vgp', 'vgp', 'VDD', 'VDD', P, 4, 1, m=8))
a('')
a('* im copies')
a(mos('cspl', 'IM_SPL', 'vgn', 'VSS', 'VSS', N, 2, 16, note='same unit as xmref'))
a(mos('cp', 'IM_P', 'vgn', 'VSS', 'VSS', N, 2, 16, note='same unit as xmref'))
a(mos('cn', 'IM_N', 'vgp', 'VDD', 'VDD', P, 4, 1, m=8))
a('')
a('* start-up')
a('* s is precharged under pd and follows vdd on a supply ramp through csup, so the injector')
a('* fires on both wake paths. xsdet clears it once im flows, and the latches stay reset until then.')
a(mos('sdet', 's', 'vgn', 'VSS', 'VSS', N, 2, 8, note='about im/2 once running, clears s fast'))
a(mos('spre', 's', 'pdb', 'VDD', 'VDD', P, 0.5, 0.42))
a('xcsup s VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 ff')
a(mos('sinj', 'vgp', 's', 'sj', 'VSS', N, 1, 0.42, note='a few microamperes while s is high'))
a(mos('sen', 'sj', 'pdb', 'vgn', 'VSS', N, 0.5, 0.42))
a('')
a('* power-down pulls')
a(mos('offn', 'vgn', 'PD', 'VSS', 'VSS', N, 0.5, 0.42))
a(mos('offp', 'vgp', 'pdb', 'VDD', 'VDD', P, 0.5, 0.84))
a('')
a('* timer')
a(mos('tchg', 'tchs', 'vgp', 'VDD', 'VDD', P, 4, 1, note='one unit, im/8'))
a(mos('tchgsw', 'tcap', 'chgb', 'tchs', 'VDD', P, 0.5, 0.42))
a('xctim tcap VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ 1.7 pf with the comparator gates sets about 2 us')
a(mos('tdis', 'tcap', 'PD', 'VSS', 'VSS', N, 0.5, 0.42))
a('')
a('* thresholds')
a('* the threshold is im/8 through res_high_po and the ramp is im/8 into mim, so the boost width')
a('* is r times c and does not depend on im.')
a('* threshold and comparator copies are never switched off, because cutting them kicks vgp and dips im')
a(mos('tref', 'vth2', 'vgp', 'VDD', 'VDD', P, 4, 1, note='im/8'))
nodes = ['vth2'] + ['rt%d' % k for k in range(11, 8, -1)] + ['vth1'] + ['rt%d' % k for k in range(7, 0, -1)] + ['VSS']
for k in range(12):
    a('xrt%d %s %s VSS sky130_fd_pr__res_high_po w=0.35 l=%s' % (k+1, nodes[k], nodes[k+1], fmt(RT)) + (' $ 125 kohm units, vth1 at 8, vth2 at 12' if k == 0 else ''))
a('')
for c, vt in (('1', 'vth1'), ('2', 'vth2')):
    a('* comparator %s' % c)
    a(mos('k%stail' % c, 'k%st' % c, 'vgp', 'VDD', 'VDD', P, 4, 1, note='im/8'))
    a(mos('k%sa' % c, 'k%sa' % c, 'tcap', 'k%st' % c, 'VDD', P, 2, 4, note='8 um2 keeps offset near 2 mv'))
    a(mos('k%sb' % c, 'k%so' % c, vt, 'k%st' % c, 'VDD', P, 2, 4))
    a(mos('k%sla' % c, 'k%sa' % c, 'k%sa' % c, 'VSS', 'VSS', N, 2, 1))
    a(mos('k%slb' % c, 'k%so' % c, 'k%sa' % c, 'VSS', 'VSS', N, 2, 1))
    inv('k%si1' % c, 'k%so' % c, 'k%sob' % c)
    inv('k%si2' % c, 'k%sob' % c, 'set%s' % c)
    a('')
a('* control logic')
inv('ipd', 'PD', 'pdb')
inv('irdy', 'READY', 'readyb')
inv('is1', 's', 'sb')
inv('is2', 'sb', 'rst')
nor2('lb1', 'rst', 'bdq', 'bd')
nor2('lb2', 'set1', 'bd', 'bdq')
nor2('lr1', 'rst', 'rdq', 'rd')
nor2('lr2', 'set2', 'rd', 'rdq')
nor2('gen', 'PD', 'rd', 'en')
inv('ien', 'en', 'enb')
inv('iraise', 'enb', 'RAISE')

nor2('gchg', 'readyb', 'PD', 'chg')
inv('ichg', 'chg', 'chgb')
nor3('gbst', 'readyb', 'bd', 'PD', 'bst')
inv('ibst1', 'bst', 'bstb')
inv('ibst2', 'bstb', 'BOOST')
a('')
a('* wire loads')
for n in ('vgn', 'vgp', 'tcap'):
    a('cw_%s %s VSS 5f' % (n, n))
a('.ends hb_master')
seen = False  # dedupe the leakage note
for i, l in enumerate(L):
    if 'keeps leakage' in l:
        if seen:
            L[i] = l.split(' $ ')[0]
        seen = True
L.insert(0, '* typed out by cells/hb_master.py')
(Path(__file__).parent / 'hb_master.spice').write_text('\n'.join(L) + '\n')
