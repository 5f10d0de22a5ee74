# ------------------------------------------------------------------------------
# sheet_network.py   schematic writer for the capacitor networks
# ------------------------------------------------------------------------------
PINS = {
 'nmos': ('sg13g2_pr/sg13_lv_nmos.sym', [('D',20,-30),('G',-20,0),('S',20,30),('B',20,0)]),
 'pmos': ('sg13g2_pr/sg13_lv_pmos.sym', [('S',20,-30),('G',-20,0),('D',20,30),('B',20,0)]),
 'cmim': ('sg13g2_pr/cap_cmim.sym', [('P',0,-30),('M',0,30)]),
 'cpar': ('sg13g2_pr/cap_cpara.sym', [('P',0,-30),('M',0,30)]),
}
class Sch:
    def __init__(s, banner):
        s.lines=['v {xschem version=3.4.5 file_version=1.2','}','G {}','K {}','V {}','S {}','E {}']
        rule='-'*60
        s.lines.append('T {%s\n%s\n%s} 0 -400 0 0 0.5 0.5 {}' % (rule, banner, rule))
        s.lines.append('T {Written by scripts/schematics/integrators.py, which holds the sizes.} 0 -260 0 0 0.3 0.3 {}')
        s.n=0; s.x=0; s.y=0; s.col=0
    def lab(s,x,y,net,flip):
        s.n+=1
        s.lines.append('C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}'%(x,y,flip,s.n,net))
    def dev(s, kind, name, nets, attrs, note=None, x=None, y=None):
        sym,pins=PINS[kind]
        if x is None:
            x = (s.col % 8)*260; y = 200 + (s.col//8)*200; s.col+=1
        s.lines.append('C {%s} %d %d 0 0 {name=%s %s}'%(sym,x,y,name,attrs))
        for (pn,dx,dy),net in zip(pins,nets):
            s.lab(x+dx,y+dy,net, 0 if dx<0 else 1)
        if note:
            s.lines.append('T {%s} %d %d 0 0 0.2 0.2 {}'%(note,x+30,y+40))
    def mos(s,kind,name,d,g,src,b,w,l,ng=1,note=None):
        nets=[d,g,src,b] if kind=='nmos' else [src,g,d,b]
        s.dev(kind,name,nets,'l=%s w=%s ng=%d m=1 model=sg13_lv_%s spiceprefix=X'%(l,w,ng,kind),note)
    def cap(s,name,p,m,w,l,note=None):
        s.dev('cmim',name,[p,m],'model=cap_cmim w=%s l=%s m=1 spiceprefix=X'%(w,l),note)
    def par(s,name,p,m,c,note=None):
        s.dev('cpar',name,[p,m],'model=cparasitic C=%s spiceprefix=X'%c,note)
    def pins(s, ports):
        for i,(d,net) in enumerate(ports):
            sym={'in':'ipin.sym','out':'opin.sym','io':'iopin.sym'}[d]
            s.lines.append('C {%s} -400 %d 0 0 {name=p%d lab=%s}'%(sym,-300+i*20+400,i+1,net))
    def write(s,path):
        open(path,'w').write('\n'.join(s.lines)+'\n')
