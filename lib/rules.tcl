# Layout rules of the balind generators

namespace eval balind {
    # Take the values in um from the kit's "SG13G2 Layout Rules" (sections 5.1 to 5.20 and 7.2)
    # Keep one rule a line, because lib/check_layout.py reads the values from this file too.
    variable rules
    array set rules {
        grid    0.005
        NW.a    0.62
        NW.b    0.62
        NW.b1   1.80
        NW.c    0.31
        NW.d    0.31
        NW.e    0.24
        NW.f    0.24
        NBL.c   3.20
        Act.a   0.15
        Act.b   0.21
        Act.c   0.23
        Gat.a   0.13
        Gat.a1  0.13
        Gat.a2  0.13
        Gat.b   0.18
        Gat.c   0.18
        Gat.d   0.07
        Gat.e   0.09
        pSD.c   0.18
        pSD.c1  0.03
        pSD.d   0.18
        pSD.i   0.30
        pSD.j   0.30
        Cnt.a   0.16
        Cnt.b   0.18
        Cnt.b1  0.20
        Cnt.c   0.07
        Cnt.d   0.07
        Cnt.e   0.14
        Cnt.f   0.11
        M1.a    0.16
        M1.b    0.18
        M1.c    0.00
        M1.c1   0.05
        M1.d    0.09
        M2.a    0.20
        M2.b    0.21
        M2.c    0.005
        M2.c1   0.05
        M2.d    0.144
        M3.a    0.20
        M3.b    0.21
        M3.c    0.005
        M3.c1   0.05
        V1.a    0.19
        V1.b    0.22
        V1.c    0.01
        V1.c1   0.05
        V2.a    0.19
        V2.b    0.22
        V2.c    0.005
        V2.c1   0.05
        LU.a    20.0
        LU.b    20.0
        LU.d    6.0
        LU.d1   6.0
    }

    # Name the document section of each rule family
    variable sections {
        NW 5.1 NBL 5.3 Act 5.5 Gat 5.8 pSD 5.10 Cnt 5.14 M1 5.16 M2 5.17 M3 5.17 V1 5.19 V2 5.20 LU 7.2
    }
}

# Look up one rule by name
proc balind::rule {name} {
    variable rules
    if {![info exists rules($name)]} {
        error "balind::rule: no rule named '$name' in lib/rules.tcl"
    }
    return $rules($name)
}
