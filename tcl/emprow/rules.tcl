# SG13G2 layout rules

namespace eval emprow {
    variable rule

    # Values in um from the kit's KLayout rule table, keyed by rule name
    array set rule {
        grid    0.005

        Act.a   0.15
        Act.b   0.21
        Act.c   0.23

        Gat.a   0.13
        Gat.b   0.18
        Gat.c   0.18
        Gat.d   0.07

        Cnt.a   0.16
        Cnt.b   0.18
        Cnt.c   0.07
        Cnt.d   0.07
        Cnt.e   0.14
        Cnt.f   0.11

        M1.a    0.16
        M1.b    0.18
        M1.c    0.00
        M1.c1   0.05
        M1.d    0.09
        M1.e    0.22

        NW.a    0.62
        NW.b    0.62
        NW.c    0.31
        NW.d    0.31
        NW.e    0.24
        NW.f    0.24

        pSD.b   0.31
        pSD.c   0.18
        pSD.c1  0.03
        pSD.d   0.18
        pSD.i   0.30
        pSD.j   0.30

        V1.a    0.19
        V1.b    0.22
        V1.c    0.01
        V1.c1   0.05
        M2.a    0.20
        M2.b    0.21
        M2.c    0.005
        M2.c1   0.05

        LU.a    20.0
        LU.b    20.0
    }

    proc rule {name} {
        variable rule
        if {![info exists rule($name)]} {
            error "emprow: no kit rule named $name"
        }
        return $rule($name)
    }
}
