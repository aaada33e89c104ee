# An entry with count > 1 stands for the instances name + a, b, c ... Currents are per
# instance in uA, lengths and widths in um. Switches give w instead of id_ua and gm_id.

DEVICES = [
    # ota
    dict(block="ota", name="xmt", type="pmos", l=0.5, id_ua=240, gm_id=14.26, ng=24,
         reason="tail, source density and finger"),
    dict(block="ota", name="xm1", type="pmos", l=0.26, id_ua=30, gm_id=16.88, ng=4, count=4,
         reason="input pair inp side, 4 x 7.5 um2"),
    dict(block="ota", name="xm2", type="pmos", l=0.26, id_ua=30, gm_id=16.88, ng=4, count=4,
         reason="input pair inn side, 4 x 7.5 um2"),
    dict(block="ota", name="xm3p", type="nmos", l=1.5, id_ua=160, gm_id=12.76, ng=16,
         reason="folding sink, fixed part"),
    dict(block="ota", name="xm3n", type="nmos", l=1.5, id_ua=160, gm_id=12.76, ng=16,
         reason="folding sink, fixed part"),
    dict(block="ota", name="xm4p", type="nmos", l=1.5, id_ua=60, gm_id=12.76, ng=6,
         reason="folding sink, cmfb part"),
    dict(block="ota", name="xm4n", type="nmos", l=1.5, id_ua=60, gm_id=12.76, ng=6,
         reason="folding sink, cmfb part"),
    dict(block="ota", name="xm5p", type="nmos", l=0.26, id_ua=100, gm_id=18.53, ng=10,
         reason="nmos cascode, boosted"),
    dict(block="ota", name="xm5n", type="nmos", l=0.26, id_ua=100, gm_id=18.53, ng=10,
         reason="nmos cascode, boosted"),
    dict(block="ota", name="xm6p", type="pmos", l=0.26, id_ua=100, gm_id=18.05, ng=20,
         reason="pmos cascode, boosted"),
    dict(block="ota", name="xm6n", type="pmos", l=0.26, id_ua=100, gm_id=18.05, ng=20,
         reason="pmos cascode, boosted"),
    dict(block="ota", name="xm7p", type="pmos", l=0.5, id_ua=100, gm_id=14.26, ng=10,
         reason="pmos source, 50 um2 for matching"),
    dict(block="ota", name="xm7n", type="pmos", l=0.5, id_ua=100, gm_id=14.26, ng=10,
         reason="pmos source, 50 um2 for matching"),

    # boosters
    dict(block="boost_n", name="xm1", type="pmos", l=0.26, id_ua=10, gm_id=18.05, ng=2,
         reason="booster input pair"),
    dict(block="boost_n", name="xm2", type="pmos", l=0.26, id_ua=10, gm_id=18.05, ng=2,
         reason="booster input pair"),
    dict(block="boost_p", name="xm1", type="nmos", l=0.26, id_ua=10, gm_id=18.53, ng=1,
         reason="booster input pair"),
    dict(block="boost_p", name="xm2", type="nmos", l=0.26, id_ua=10, gm_id=18.53, ng=1,
         reason="booster input pair"),

    # bias
    dict(block="bias", name="xmn1", type="nmos", l=1.5, id_ua=10, gm_id=12.76, ng=1,
         reason="sink replica, main sink density"),
    dict(block="bias", name="xmp1", type="pmos", l=0.5, id_ua=10, gm_id=14.26, ng=1,
         reason="source replica, main source density"),

    # switches
    dict(block="sampler", name="xinpp", type="pmos", l=0.13, w=48.0, ng=4,
         reason="input gate, carries the 0.7 v common mode"),
    dict(block="sampler", name="xinnp", type="pmos", l=0.13, w=48.0, ng=4,
         reason="input gate, carries the 0.7 v common mode"),
    dict(block="sampler", name="xrpn", type="nmos", l=0.13, w=200.0, ng=20,
         reason="output reset, sets gm ron"),
    dict(block="sampler", name="xrnn", type="nmos", l=0.13, w=200.0, ng=20,
         reason="output reset, sets gm ron"),
]
