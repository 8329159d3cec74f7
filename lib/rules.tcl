# SG13G2 layout rules

namespace eval rules {
    # Values in um, named as in the kit's design rule manual
    variable um [dict create \
        grid    0.005 \
        NW.a    0.62  NW.e    0.24  NW.f  0.24 \
        Act.e   0.15 \
        Gat.a   0.13  Gat.c   0.18  Gat.d 0.07 \
        pSD.b   0.31  pSD.d   0.18  pSD.j 0.30 \
        Cnt.a   0.16  Cnt.b   0.18  Cnt.c 0.07  Cnt.d 0.07  Cnt.f 0.11 \
        M1.a    0.16  M1.b    0.18  M1.c1 0.05  M1.d  0.09  M1.e  0.22 \
        M2.b    0.21  M2.c    0.005 M2.c1 0.05 \
        V1.a    0.19  V1.c    0.01  V1.c1 0.05 \
        M3.a    0.20  M3.b    0.21  M3.d  0.144 \
        V2.a    0.19  V2.c    0.005 V2.c1 0.05 \
        M3.c    0.005 M3.c1   0.05 \
        V3.a    0.19  V3.c    0.005 V3.c1 0.05 \
        M4.a    0.20  M4.b    0.21  M4.c  0.005 M4.c1 0.05  M4.d 0.144 \
    ]

    # Implant margin that Magic grows around a tap in its GDS output
    variable tap_implant 0.03

    # Return a rule in nm
    proc nm {name} {
        variable um
        if {![dict exists $um $name]} {
            error "unknown rule $name"
        }
        return [expr {round([dict get $um $name] * 1000)}]
    }

    # Return a rule in um
    proc value {name} {
        variable um
        if {![dict exists $um $name]} {
            error "unknown rule $name"
        }
        return [dict get $um $name]
    }

    # Derived sizes in nm
    proc contacted_width {} {
        expr {[nm Cnt.a] + 2 * [nm Cnt.c]}
    }

    proc min_l {} { nm Gat.a }
}
