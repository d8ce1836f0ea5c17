# ccsense_core layout, run in batch by `make layout`

set output build/layout/ccsense_core.gds

# device rows: diffusion top (um), gate channel above, source/drain channel below
set rows {
    cascode      74.2 upper_above   upper_below
    sink         74.2 upper_above   upper_below
    pair         47.0 middle_above  middle_below
    compensation 47.0 middle_above  middle_below
    pullup       47.0 pullup_above  pullup_below
    zbank        31.6 zbank_above   zbank_below
    switch       28.2 switch_above  switch_below
    diode        16.0 diode_above   diode_below
    split        15.7 split_above   split_below
    steer        1.6  steer_above   steer_below
    trim         1.6  steer_above   steer_below
}

# m2 lanes of each channel, nearest the devices first
set channels {
    upper_above   {{VCP Q ENB START NB} {CZH} {CDH} {CZ2} {CZ3}}
    upper_below   {{R1} {S5} {S4} {S6} {S6H} {S62} {S63} {E KICK Z CS} {Q} {K} {VCP} {VSS} {DUMP}}
    middle_above  {{KICK} {ENB} {E}}
    middle_below  {{VDD X VSS} {Y} {C} {E} {D2} {KICK} {A}}
    pullup_above  {{ENI} {K} {A}}
    pullup_below  {{VDD} {S4 S6 S6H S5 K VCP R1 KICK} {A VSS}}
    zbank_above   {{D2} {GZ2} {GZ3}}
    zbank_below   {{VDD} {S6} {S6H} {S62} {S63} {NWZ}}
    switch_above  {{GON2} {GOFF2} {GON3} {GOFF3} {GON1} {GOFF1} {ENI} {ENB}}
    switch_below  {{VDD} {VSS} {D2 R1 DUMP} {M2 TIE2 TIE3 HOLD2 HOLD3} {M3 CZ2} {GZ2 CZ3} {GZ3 CZH}
                   {S62 VCP} {S63 CDH}}
    diode_above   {{R1 D2}}
    diode_below   {{VDD} {S4} {S5} {K} {Q} {NWD}}
    split_above   {{ENI} {T0 T1 T2 T3 T4 T5 T6 T7 T8 G0} {G1} {GOFF1 GOFF2 GOFF3}}
    split_below   {{VSS} {DK0 DK1 DK2 DK3 DK4 DK5 DK6 DK7 DK8 GON1 GON2 GON3}
                   {TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 GOFF1 GOFF2 GOFF3} {CS DEC3}}
    steer_above   {{T0 T1 T2 T3 T4 T5 T6 T7 T8 G0} {TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 G1}
                   {GOFF1 GOFF2 GOFF3}}
    steer_below   {{VDD} {DK0 DK1 DK2 DK3 DK4 DK5 DK6 DK7 DK8 DEC1 GON1 GON2 GON3}
                   {TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 GOFF1 GOFF2 GOFF3} {NWZ} {NWD} {VSS}}
}

# wells and substrate groups, each closed by a tap ring on its net
set wells {
    r1_well      nwell R1
    s5_well      nwell S5
    s4_well      nwell S4
    s6_well      nwell S6
    s6h_well     nwell S6H
    s62_well     nwell S62
    s63_well     nwell S63
    sink         sub   VSS
    pair         deep  X
    compensation sub   VSS
    pullup       nwell VDD
    aid          sub   VSS
    zbank        nwell NWZ
    switch_n     sub   VSS
    switch_p     nwell VDD
    gate_n       sub   VSS
    diode        nwell NWD
    split        sub   VSS
    steer        nwell VDD
    trim         sub   VSS
}

# name device w l row x well drain gate source (a resistor: end, body, end)
# The code logic and every switch it drives share the lower right, so no decoded line runs beside
# or across D2, KICK, X or Z.
set devices {
    MP11A    pfet_01v8_lvt    16   1    cascode      1.5     r1_well      VCP   VCP   R1
    MP11B    pfet_01v8_lvt    16   1    cascode      3.7     r1_well      VCP   VCP   R1
    MP11C    pfet_01v8_lvt    16   1    cascode      5.9     r1_well      VCP   VCP   R1
    MP11D    pfet_01v8_lvt    16   1    cascode      8.1     r1_well      VCP   VCP   R1
    MP5C     pfet_01v8_lvt    16   1    cascode      12.7    s5_well      E     VCP   S5
    MP4CA    pfet_01v8_lvt    16   1    cascode      17.3    s4_well      KICK  VCP   S4
    MP4CB    pfet_01v8_lvt    16   1    cascode      19.5    s4_well      KICK  VCP   S4
    MP4CC    pfet_01v8_lvt    16   1    cascode      21.7    s4_well      KICK  VCP   S4
    MP4CD    pfet_01v8_lvt    16   1    cascode      23.9    s4_well      KICK  VCP   S4
    MP6CA    pfet_01v8_lvt    16   1    cascode      28.5    s6_well      Z     VCP   S6
    MP6CB    pfet_01v8_lvt    16   1    cascode      30.7    s6_well      Z     VCP   S6
    MP6CC    pfet_01v8_lvt    16   1    cascode      35.3    s6h_well     Z     CZH   S6H
    MP6CD    pfet_01v8_lvt    16   1    cascode      37.5    s6h_well     Z     CZH   S6H
    MP6CE    pfet_01v8_lvt    16   1    cascode      39.7    s6h_well     DUMP  CDH   S6H
    MP6CF    pfet_01v8_lvt    16   1    cascode      41.9    s6h_well     DUMP  CDH   S6H
    MP6C2A   pfet_01v8_lvt    16   1    cascode      46.5    s62_well     Z     CZ2   S62
    MP6C2B   pfet_01v8_lvt    16   1    cascode      48.7    s62_well     Z     CZ2   S62
    MP6C3A   pfet_01v8_lvt    16   1    cascode      53.3    s63_well     Z     CZ3   S63
    MP6C3B   pfet_01v8_lvt    16   1    cascode      55.5    s63_well     Z     CZ3   S63

    MN14A    nfet_01v8        16   1    sink         59.7    sink         VCP   Q     VSS
    MN13     nfet_01v8        16   1    sink         61.9    sink         Q     Q     VSS
    MN14B    nfet_01v8        16   1    sink         64.1    sink         VCP   Q     VSS
    MN14C    nfet_01v8        16   1    sink         66.3    sink         VCP   Q     VSS
    MN22     nfet_01v8        0.5  0.5  sink         68.1    sink         Q     ENB   VSS
    MN35     nfet_01v8        0.5  1    sink         69.9    sink         VCP   START Q
    MN15     nfet_01v8        0.5  16   sink         79.45   sink         VCP   NB    VSS
    MN17     nfet_01v8        1    16   sink         96.5    sink         K     NB    VSS
    XTAIL    nfet_01v8        1.3  4    sink         107.55  sink         CS    NB    VSS

    XD0      nfet_01v8        7.5  1.5  pair         3.14    pair         X     X     X
    MN9      nfet_01v8        7.5  1.5  pair         6.04    pair         E     KICK  C
    MN1A     nfet_01v8        7.5  1.5  pair         8.94    pair         KICK  KICK  Y
    MN2A     nfet_01v8        7.5  1.5  pair         11.84   pair         D2    KICK  X
    MN2B     nfet_01v8        7.5  1.5  pair         14.74   pair         D2    KICK  X
    MN1B     nfet_01v8        7.5  1.5  pair         17.64   pair         KICK  KICK  Y
    MN1C     nfet_01v8        7.5  1.5  pair         20.54   pair         KICK  KICK  Y
    MN2C     nfet_01v8        7.5  1.5  pair         23.44   pair         D2    KICK  X
    MN2D     nfet_01v8        7.5  1.5  pair         26.34   pair         D2    KICK  X
    MN1D     nfet_01v8        7.5  1.5  pair         29.24   pair         KICK  KICK  Y
    XD1      nfet_01v8        7.5  1.5  pair         32.14   pair         X     X     X

    MN8A     nfet_01v8        4    1    compensation 38.4    compensation Y     E     VSS
    MN8B     nfet_01v8        4    1    compensation 40.6    compensation Y     E     VSS
    MN7      nfet_01v8        4    1    compensation 42.8    compensation C     E     VSS
    MN8C     nfet_01v8        4    1    compensation 45.0    compensation Y     E     VSS
    MN8D     nfet_01v8        4    1    compensation 47.2    compensation Y     E     VSS
    MN20     nfet_01v8        0.5  0.5  compensation 50.0    compensation KICK  ENB   VSS
    MN21     nfet_01v8        0.5  0.5  compensation 51.6    compensation E     ENB   VSS
    MN33     nfet_01v8        0.5  0.5  compensation 53.2    compensation A     ENB   VSS
    MN30     nfet_01v8_lvt    6    0.5  compensation 55.0    compensation A     KICK  Y
    MN34     nfet_01v8        0.5  8    compensation 60.4    compensation E     E     C

    MP27     pfet_01v8        0.5  0.5  pullup       70.0    pullup       S4    ENI   VDD
    MP29     pfet_01v8        0.5  0.5  pullup       71.6    pullup       S6    ENI   VDD
    XHOLDH   pfet_01v8        0.5  0.5  pullup       73.2    pullup       S6H   ENI   VDD
    MP28     pfet_01v8        0.5  0.5  pullup       74.8    pullup       S5    ENI   VDD
    MP26     pfet_01v8        0.5  0.5  pullup       76.4    pullup       K     ENI   VDD
    MP24     pfet_01v8        0.5  0.5  pullup       78.0    pullup       VCP   ENI   VDD
    MP25     pfet_01v8        0.5  0.5  pullup       79.6    pullup       R1    ENI   VDD
    MP18     pfet_01v8        1    2    pullup       82.3    pullup       K     K     VDD
    MP19     pfet_01v8        2    2    pullup       85.7    pullup       KICK  K     VDD
    MP31     pfet_01v8        1    2    pullup       89.1    pullup       A     K     VDD
    MN32     nfet_01v8_lvt    1    0.5  pullup       95.4    aid          VDD   A     KICK

    PZ0      pfet_01v8_lvt    10   1.6  zbank        16.7    zbank        VDD   VDD   VDD
    MP63A    pfet_01v8_lvt    10   1.6  zbank        19.7    zbank        S63   GZ3   VDD
    MP62A    pfet_01v8_lvt    10   1.6  zbank        22.7    zbank        S62   GZ2   VDD
    MP6C     pfet_01v8_lvt    10   1.6  zbank        25.7    zbank        S6H   D2    VDD
    MP6A     pfet_01v8_lvt    10   1.6  zbank        28.7    zbank        S6    D2    VDD
    MP6B     pfet_01v8_lvt    10   1.6  zbank        31.7    zbank        S6    D2    VDD
    MP6D     pfet_01v8_lvt    10   1.6  zbank        34.7    zbank        S6H   D2    VDD
    MP62B    pfet_01v8_lvt    10   1.6  zbank        37.7    zbank        S62   GZ2   VDD
    MP63B    pfet_01v8_lvt    10   1.6  zbank        40.7    zbank        S63   GZ3   VDD
    PZ1      pfet_01v8_lvt    10   1.6  zbank        43.7    zbank        VDD   VDD   VDD

    XGA2N    nfet_01v8_lvt    2    0.15 switch       49.0    switch_n     D2    GON2  M2
    XGA3N    nfet_01v8_lvt    2    0.15 switch       50.2    switch_n     D2    GON3  M3
    XGB2N    nfet_01v8_lvt    2    0.15 switch       51.4    switch_n     M2    GON2  GZ2
    XGB3N    nfet_01v8_lvt    2    0.15 switch       52.6    switch_n     M3    GON3  GZ3
    XGA2P    pfet_01v8_lvt    4    0.35 switch       56.15   switch_p     D2    GOFF2 M2
    XGA3P    pfet_01v8_lvt    4    0.35 switch       57.55   switch_p     D2    GOFF3 M3
    MP23     pfet_01v8        0.5  0.5  switch       59.05   switch_p     D2    ENI   VDD
    XGB2P    pfet_01v8_lvt    4    0.5  switch       60.6    switch_p     M2    GOFF2 GZ2
    XGB3P    pfet_01v8_lvt    4    0.5  switch       62.15   switch_p     M3    GOFF3 GZ3
    XGT2     pfet_01v8_lvt    0.5  0.5  switch       63.7    switch_p     M2    GON2  R1
    XGT3     pfet_01v8_lvt    0.5  0.5  switch       65.25   switch_p     M3    GON3  R1
    XGU2     pfet_01v8        0.5  0.5  switch       66.8    switch_p     GZ2   GON2  VDD
    XGU3     pfet_01v8        0.5  0.5  switch       68.35   switch_p     GZ3   GON3  VDD
    XTIE2    pfet_01v8_lvt    0.5  0.5  switch       69.95   switch_p     S62   GON2  TIE2
    XTIE2E   pfet_01v8_lvt    0.5  0.5  switch       71.55   switch_p     TIE2  ENB   R1
    XTIE3    pfet_01v8_lvt    0.5  0.5  switch       73.15   switch_p     S63   GON3  TIE3
    XTIE3E   pfet_01v8_lvt    0.5  0.5  switch       74.75   switch_p     TIE3  ENB   R1
    XHOLD2   pfet_01v8        0.5  0.5  switch       76.35   switch_p     S62   ENI   HOLD2
    XHOLD2G  pfet_01v8        0.5  0.5  switch       77.95   switch_p     HOLD2 GOFF2 VDD
    XHOLD3   pfet_01v8        0.5  0.5  switch       79.55   switch_p     S63   ENI   HOLD3
    XHOLD3G  pfet_01v8        0.5  0.5  switch       81.15   switch_p     HOLD3 GOFF3 VDD
    XCASC2P  pfet_01v8        0.5  0.5  switch       82.75   switch_p     VCP   GOFF2 CZ2
    XCASC3P  pfet_01v8        0.5  0.5  switch       84.35   switch_p     VCP   GOFF3 CZ3
    XCZHP    pfet_01v8        0.5  0.5  switch       85.95   switch_p     VCP   GOFF1 CZH
    XCDHP    pfet_01v8        0.5  0.5  switch       87.55   switch_p     VCP   GON1  CDH
    XCASC2U  pfet_01v8        0.5  0.5  switch       89.15   switch_p     CZ2   GON2  VDD
    XCASC3U  pfet_01v8        0.5  0.5  switch       90.75   switch_p     CZ3   GON3  VDD
    XCZHU    pfet_01v8        0.5  0.5  switch       92.35   switch_p     CZH   GON1  VDD
    XCDHU    pfet_01v8        0.5  0.5  switch       93.95   switch_p     CDH   GOFF1 VDD

    XCASC2N  nfet_01v8_lvt    0.5  0.5  switch       97.75   gate_n       VCP   GON2  CZ2
    XCASC3N  nfet_01v8_lvt    0.5  0.5  switch       99.35   gate_n       VCP   GON3  CZ3
    XCZHN    nfet_01v8_lvt    0.5  0.5  switch       100.95  gate_n       VCP   GON1  CZH
    XCDHN    nfet_01v8_lvt    0.5  0.5  switch       102.55  gate_n       VCP   GOFF1 CDH
    XDUMP    nfet_01v8        2    0.5  switch       104.15  gate_n       DUMP  ENI   VSS

    PD0      pfet_01v8_lvt    10   1.6  diode        1.7     diode        VDD   VDD   VDD
    MP10A    pfet_01v8_lvt    10   1.6  diode        4.7     diode        R1    R1    VDD
    MP10B    pfet_01v8_lvt    10   1.6  diode        7.7     diode        R1    R1    VDD
    MP10C    pfet_01v8_lvt    10   1.6  diode        10.7    diode        R1    R1    VDD
    MP10D    pfet_01v8_lvt    10   1.6  diode        13.7    diode        R1    R1    VDD
    MP5      pfet_01v8_lvt    10   1.6  diode        16.7    diode        S5    D2    VDD
    MP4A     pfet_01v8_lvt    10   1.6  diode        19.7    diode        S4    D2    VDD
    MP3A     pfet_01v8_lvt    10   1.6  diode        22.7    diode        D2    D2    VDD
    MP3B     pfet_01v8_lvt    10   1.6  diode        25.7    diode        D2    D2    VDD
    MP4B     pfet_01v8_lvt    10   1.6  diode        28.7    diode        S4    D2    VDD
    MP4C     pfet_01v8_lvt    10   1.6  diode        31.7    diode        S4    D2    VDD
    MP3C     pfet_01v8_lvt    10   1.6  diode        34.7    diode        D2    D2    VDD
    MP3D     pfet_01v8_lvt    10   1.6  diode        37.7    diode        D2    D2    VDD
    MP4D     pfet_01v8_lvt    10   1.6  diode        40.7    diode        S4    D2    VDD
    MP12     pfet_01v8_lvt    10   1.6  diode        43.7    diode        Q     D2    VDD
    MP16     pfet_01v8_lvt    5    1.6  diode        46.7    diode        K     D2    VDD
    PD1      pfet_01v8_lvt    10   1.6  diode        49.7    diode        VDD   VDD   VDD

    XSPLIT0  nfet_01v8        0.42 3    split        54.4    split        DK0   ENI   CS
    XTBN0    nfet_01v8        0.42 0.5  split        57.1    split        TB0   T0    VSS
    XSPLIT1  nfet_01v8        0.84 2    split        59.2    split        DK1   ENI   CS
    XTBN1    nfet_01v8        0.42 0.5  split        61.5    split        TB1   T1    VSS
    XSPLIT2  nfet_01v8        1.26 2    split        63.8    split        DK2   ENI   CS
    XTBN2    nfet_01v8        0.42 0.5  split        66.1    split        TB2   T2    VSS
    XSPLIT3  nfet_01v8        2.1  2    split        68.4    split        DK3   ENI   CS
    XTBN3    nfet_01v8        0.42 0.5  split        70.7    split        TB3   T3    VSS
    XSPLIT4  nfet_01v8        3.36 2    split        73.0    split        DK4   ENI   CS
    XTBN4    nfet_01v8        0.42 0.5  split        75.3    split        TB4   T4    VSS
    XSPLIT5  nfet_01v8        5.46 2    split        77.6    split        DK5   ENI   CS
    XTBN5    nfet_01v8        0.42 0.5  split        79.9    split        TB5   T5    VSS
    XSPLIT6A nfet_01v8        4.41 2    split        82.2    split        DK6   ENI   CS
    XSPLIT6B nfet_01v8        4.41 2    split        85.25   split        DK6   ENI   CS
    XTBN6    nfet_01v8        0.42 0.5  split        87.55   split        TB6   T6    VSS
    XSPLIT7A nfet_01v8        7.14 2    split        89.85   split        DK7   ENI   CS
    XSPLIT7B nfet_01v8        7.14 2    split        92.9    split        DK7   ENI   CS
    XTBN7    nfet_01v8        0.42 0.5  split        95.2    split        TB7   T7    VSS
    XSPLIT8A nfet_01v8        7.7  2    split        97.5    split        DK8   ENI   CS
    XSPLIT8B nfet_01v8        7.7  2    split        100.55  split        DK8   ENI   CS
    XSPLIT8C nfet_01v8        7.7  2    split        103.6   split        DK8   ENI   CS
    XTBN8    nfet_01v8        0.42 0.5  split        105.9   split        TB8   T8    VSS

    XDEC1N2  nfet_01v8        0.42 0.5  split        108.0   split        GOFF1 G1    VSS
    XDEC1N1  nfet_01v8        0.42 0.5  split        109.6   split        GOFF1 G0    VSS
    XON1N    nfet_01v8        0.42 0.5  split        111.2   split        GON1  GOFF1 VSS
    XDEC2N   nfet_01v8        0.42 0.5  split        112.8   split        GOFF2 G1    VSS
    XON2N    nfet_01v8        0.42 0.5  split        114.4   split        GON2  GOFF2 VSS
    XDEC3N2  nfet_01v8        0.84 0.5  split        116.0   split        DEC3  G1    VSS
    XDEC3N1  nfet_01v8        0.84 0.5  split        117.6   split        GOFF3 G0    DEC3
    XON3N    nfet_01v8        0.42 0.5  split        119.2   split        GON3  GOFF3 VSS

    XSTZ0    pfet_01v8        0.5  0.15 steer        54.6    steer        NWZ   TB0   DK0
    XSTD0    pfet_01v8        0.5  0.15 steer        55.8    steer        NWD   T0    DK0
    XTBP0    pfet_01v8        0.84 0.5  steer        57.2    steer        TB0   T0    VDD
    XSTZ1    pfet_01v8        0.5  0.15 steer        59.2    steer        NWZ   TB1   DK1
    XSTD1    pfet_01v8        0.5  0.15 steer        60.4    steer        NWD   T1    DK1
    XTBP1    pfet_01v8        0.84 0.5  steer        61.8    steer        TB1   T1    VDD
    XSTZ2    pfet_01v8        0.5  0.15 steer        63.8    steer        NWZ   TB2   DK2
    XSTD2    pfet_01v8        0.5  0.15 steer        65.0    steer        NWD   T2    DK2
    XTBP2    pfet_01v8        0.84 0.5  steer        66.4    steer        TB2   T2    VDD
    XSTZ3    pfet_01v8        0.5  0.15 steer        68.4    steer        NWZ   TB3   DK3
    XSTD3    pfet_01v8        0.5  0.15 steer        69.6    steer        NWD   T3    DK3
    XTBP3    pfet_01v8        0.84 0.5  steer        71.0    steer        TB3   T3    VDD
    XSTZ4    pfet_01v8        0.5  0.15 steer        73.0    steer        NWZ   TB4   DK4
    XSTD4    pfet_01v8        0.5  0.15 steer        74.2    steer        NWD   T4    DK4
    XTBP4    pfet_01v8        0.84 0.5  steer        75.6    steer        TB4   T4    VDD
    XSTZ5    pfet_01v8        0.5  0.15 steer        77.6    steer        NWZ   TB5   DK5
    XSTD5    pfet_01v8        0.5  0.15 steer        78.8    steer        NWD   T5    DK5
    XTBP5    pfet_01v8        0.84 0.5  steer        80.2    steer        TB5   T5    VDD
    XSTZ6    pfet_01v8        0.5  0.15 steer        82.2    steer        NWZ   TB6   DK6
    XSTD6    pfet_01v8        0.5  0.15 steer        83.4    steer        NWD   T6    DK6
    XTBP6    pfet_01v8        0.84 0.5  steer        84.8    steer        TB6   T6    VDD
    XSTZ7    pfet_01v8        0.5  0.15 steer        89.85   steer        NWZ   TB7   DK7
    XSTD7    pfet_01v8        0.5  0.15 steer        91.05   steer        NWD   T7    DK7
    XTBP7    pfet_01v8        0.84 0.5  steer        92.45   steer        TB7   T7    VDD
    XSTZ8    pfet_01v8        0.5  0.15 steer        97.5    steer        NWZ   TB8   DK8
    XSTD8    pfet_01v8        0.5  0.15 steer        98.7    steer        NWD   T8    DK8
    XTBP8    pfet_01v8        0.84 0.5  steer        100.1   steer        TB8   T8    VDD

    XDEC1P2  pfet_01v8        1    0.5  steer        108.0   steer        DEC1  G1    VDD
    XDEC1P1  pfet_01v8        1    0.5  steer        109.6   steer        GOFF1 G0    DEC1
    XON1P    pfet_01v8        0.84 0.5  steer        111.2   steer        GON1  GOFF1 VDD
    XDEC2P   pfet_01v8        0.84 0.5  steer        112.8   steer        GOFF2 G1    VDD
    XON2P    pfet_01v8        0.84 0.5  steer        114.4   steer        GON2  GOFF2 VDD
    XDEC3P1  pfet_01v8        0.84 0.5  steer        116.0   steer        GOFF3 G0    VDD
    XDEC3P2  pfet_01v8        0.84 0.5  steer        117.6   steer        GOFF3 G1    VDD
    XON3P    pfet_01v8        0.84 0.5  steer        119.2   steer        GON3  GOFF3 VDD

    XRTD     res_high_po_0p69 0.69 20.5 trim         11.8    trim         VDD   VSS   NWD
    XRTZ     res_high_po_0p69 0.69 20.5 trim         37.46   trim         VDD   VSS   NWZ
}

# m3 straps: net, x, channels joined
set straps {
    R1    -2.4    {upper_below diode_above}
    VDD   -0.6    {middle_below zbank_below diode_below steer_below}
    S5    11.9    {upper_below diode_below}
    E     14.0    {upper_below middle_below}
    NWZ   14.5    {zbank_below steer_below}
    KICK  18.0    {upper_below middle_above middle_below}
    D2    20.0    {middle_below zbank_above diode_above}
    S4    23.2    {upper_below diode_below}
    NWD   25.5    {diode_below steer_below}
    S6    30.0    {upper_below zbank_below}
    VCP   32.6    {upper_above upper_below}
    S6H   33.4    {upper_below zbank_below}
    S62   36.2    {upper_below zbank_below}
    S63   39.2    {upper_below zbank_below}
    Q     42.2    {upper_below diode_below}
    K     45.2    {upper_below diode_below}
    E     46.0    {middle_above middle_below}
    GZ2   46.4    {zbank_above switch_below}
    GZ3   47.15   {zbank_above switch_below}
    D2    47.9    {diode_above switch_below}
    VSS   49.2    {upper_below middle_below}
    S62   59.5    {switch_below upper_below}
    S63   60.25   {switch_below upper_below}
    Q     65.2    {upper_above upper_below}
    R1    66.4    {upper_below switch_below}
    ENB   67.2    {upper_above middle_above switch_above}
    S4    69.2    {pullup_below upper_below}
    S6    70.8    {pullup_below upper_below}
    S6H   72.4    {pullup_below upper_below}
    S5    74.0    {pullup_below upper_below}
    K     75.6    {upper_below pullup_above pullup_below}
    VCP   77.2    {pullup_below upper_below switch_below}
    R1    78.8    {pullup_below upper_below}
    CZ2   79.55   {switch_below upper_above}
    CZ3   80.3    {switch_below upper_above}
    CZH   81.05   {switch_below upper_above}
    CDH   81.8    {switch_below upper_above}
    KICK  84.15   {pullup_below middle_below}
    VDD   87.3    {pullup_below switch_below steer_below}
    A     92.5    {pullup_above pullup_below middle_below}
    VSS   96.5    {pullup_below middle_below switch_below split_below steer_below}
    DUMP  103.0   {switch_below upper_below}
    CS    105.0   {upper_below split_below}
    ENI   106.4   {pullup_above switch_above split_above}

    DK0   55.2    {steer_below split_below}
    T0    56.5    {steer_above split_above}
    TB0   57.9    {steer_below steer_above split_below}
    DK1   59.8    {steer_below split_below}
    T1    61.1    {steer_above split_above}
    TB1   62.5    {steer_below steer_above split_below}
    DK2   64.4    {steer_below split_below}
    T2    65.7    {steer_above split_above}
    TB2   67.1    {steer_below steer_above split_below}
    DK3   69.0    {steer_below split_below}
    T3    70.3    {steer_above split_above}
    TB3   71.7    {steer_below steer_above split_below}
    DK4   73.6    {steer_below split_below}
    T4    74.9    {steer_above split_above}
    TB4   76.3    {steer_below steer_above split_below}
    DK5   78.2    {steer_below split_below}
    T5    79.5    {steer_above split_above}
    TB5   80.9    {steer_below steer_above split_below}
    DK6   82.8    {steer_below split_below}
    T6    84.1    {steer_above split_above}
    TB6   85.5    {steer_below steer_above split_below}
    DK7   90.45   {steer_below split_below}
    T7    91.75   {steer_above split_above}
    TB7   93.15   {steer_below steer_above split_below}
    DK8   98.1    {steer_below split_below}
    T8    99.4    {steer_above split_above}
    TB8   100.8   {steer_below steer_above split_below}

    G1    108.8   {steer_above split_above}
    GOFF1 110.4   {steer_below steer_above split_below split_above switch_above}
    GON1  112.0   {steer_below split_below switch_above}
    GOFF2 113.6   {steer_below steer_above split_below split_above switch_above}
    GON2  115.2   {steer_below split_below switch_above}
    G0    116.8   {steer_above split_above}
    GOFF3 118.4   {steer_below steer_above split_below split_above switch_above}
    GON3  120.0   {steer_below split_below switch_above}
}

# ports in the schematic's order, each labelled on its lane in one channel
set ports {
    VDD   diode_below
    VSS   upper_below
    Y     middle_below
    X     middle_below
    Z     upper_below
    NB    upper_above
    ENI   pullup_above
    ENB   middle_above
    KICK  middle_above
    START upper_above
    G0    split_above
    G1    split_above
    T0    split_above
    T1    split_above
    T2    split_above
    T3    split_above
    T4    split_above
    T5    split_above
    T6    split_above
    T7    split_above
    T8    split_above
}

# inner nets that benches probe, labelled but not ports
set probes {
    NWZ   zbank_below
    NWD   diode_below
}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc via {kind size x y} {
    set half [expr {$size / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

# the generator centres its bounding box, not the gate, so the gate is found in each cell;
# a resistor is measured for its end contacts and its half length instead
proc device_cell {device w l} {
    if {[string match res_* $device]} {
        set parameters [dict merge [sky130::sky130_fd_pr__${device}_defaults] \
            [list w $w l $l nx 1 guard 0]]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$parameters]
        load $cell
        box values -100um 0um 100um 100um
        select clear
        select area m1
        lassign [select bbox] x0 y0 x1 y1
        select clear
        select top cell
        set half [magic::i2u [lindex [select bbox] 3]]
        select clear
        return [list $cell 0 0 [magic::i2u [expr {($y0 + $y1) / 2}]] $half]
    }
    set parameters [dict merge [sky130::sky130_fd_pr__${device}_defaults] \
        [list w $w l $l nf 1 guard 0 topc 1 botc 0]]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$parameters]
    load $cell
    box values -100um -100um 100um 100um
    select clear
    select area nfet,nfetlvt,pfet,pfetlvt
    lassign [select bbox] x0 y0 x1 y1
    select clear
    return [list $cell [magic::i2u [expr {($x0 + $x1) / 2}]] [magic::i2u [expr {($y0 + $y1) / 2}]] 0 0]
}

proc lane {channel net} {
    global channels
    set found {}
    set index 0
    foreach nets [dict get $channels $channel] {
        if {$net in $nets} {lappend found $index}
        incr index
    }
    if {[llength $found] > 1} {error "$net has two lanes in $channel"}
    return [lindex $found 0]
}

proc lane_y {channel index} {
    global lane_origin
    lassign [dict get $lane_origin $channel] y step
    return [expr {$y + $step * $index}]
}

# joins a point of a net to its lane with an m1 stripe and a via
proc drop {channel net x y} {
    global segments
    set index [lane $channel $net]
    if {$index eq ""} {return 0}
    set lane_y [lane_y $channel $index]
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $lane_y
    via via1 0.26 $x $lane_y
    dict lappend segments [list $channel $index $net] $x
    return 1
}

# joins a tap ring, near its lower left corner, to the lane of its net
proc ring_tap {channel net x y} {
    box values [um [expr {$x - 0.085}]] [um [expr {$y + 0.3}]] [um [expr {$x + 0.085}]] [um [expr {$y + 2.3}]]
    sky130::mcon_draw vert
    if {![drop $channel $net $x [expr {$y + 0.3}]]} {error "ring of $net has no lane in $channel"}
}

proc build {} {
    global rows channels wells devices straps ports probes output segments lane_origin

    drc off
    load ccsense_core -silent

    # device cells
    set cells {}
    foreach {name device w l row x well drain gate source} $devices {
        if {![dict exists $cells "$device $w $l"]} {
            dict set cells "$device $w $l" [device_cell $device $w $l]
        }
    }
    load ccsense_core

    # channel lanes clear of the tallest device in their rows
    set lane_origin {}
    foreach {row top gate_channel sd_channel} $rows {
        set height 0
        foreach {name device w l r x well drain gate source} $devices {
            if {$r eq $row} {set height [expr {max($height, $w)}]}
        }
        set gate_y [expr {$top + 1.0}]
        set sd_y [expr {$top - $height - 0.9}]
        if {[dict exists $lane_origin $gate_channel]} {
            set gate_y [expr {max($gate_y, [lindex [dict get $lane_origin $gate_channel] 0])}]
            set sd_y [expr {min($sd_y, [lindex [dict get $lane_origin $sd_channel] 0])}]
        }
        dict set lane_origin $gate_channel [list $gate_y 0.6]
        dict set lane_origin $sd_channel [list $sd_y -0.6]
        dict set row_top $row $top
        dict set row_gate $row $gate_channel
        dict set row_sd $row $sd_channel
    }

    # devices with their stripes and gate risers
    set segments {}
    set extent {}
    foreach {name device w l row x well drain gate source} $devices {
        set top [dict get $row_top $row]
        set gate_channel [dict get $row_gate $row]
        set sd_channel [dict get $row_sd $row]
        set bottom [expr {$top - $w}]

        lassign [dict get $cells "$device $w $l"] cell gate_x gate_y end half

        # resistors lie along the row with an end on each side, body on the ring
        if {[string match res_* $device]} {
            set middle [expr {$top - $w / 2.0}]
            getcell $cell 90 child 0 0 parent [um $x] [um $middle]
            identify $name
            dict lappend extent $well [list [expr {$x - $half}] $bottom [expr {$x + $half}] $top]
            dict set well_row $well $row
            foreach net [list $drain $source] side {-1 1} {
                if {![drop $sd_channel $net [expr {$x + $side * $end}] $middle]} {
                    error "$name: $net has no lane in $sd_channel"
                }
            }
            continue
        }

        getcell $cell child 0 0 parent [um [expr {$x - $gate_x}]] [um [expr {$top - $w / 2.0 - $gate_y}]]
        identify $name
        set reach [expr {$l / 2.0 + 0.29}]
        dict lappend extent $well [list [expr {$x - $reach}] $bottom [expr {$x + $reach}] $top]
        dict set well_row $well $row

        # gate contact above, drain on the left, source on the right; a terminal on the
        # gate's net is strapped to the gate contact and rides on the gate's lane
        set pad_y [expr {$top + ([string index $device 0] eq "n" ? 0.275 : 0.32)}]
        set riser [expr {[lane $gate_channel $gate] ne ""}]
        if {$riser} {drop $gate_channel $gate $x $pad_y}
        foreach net [list $drain $source] side {-1 1} {
            set stripe_x [expr {$x + $side * ($l / 2.0 + 0.145)}]
            if {$net eq $gate} {
                rect m1 [expr {$stripe_x + $side * 0.115}] [expr {$top - 0.3}] \
                    [expr {$x + $side * ($l / 2.0 - 0.25)}] [expr {$pad_y + 0.115}]
                if {$riser} continue
            }
            if {![drop $sd_channel $net $stripe_x $bottom] && $net ne $gate} {
                error "$name: $net has no lane in $sd_channel"
            }
        }
        if {!$riser && $gate ni [list $drain $source]} {
            error "$name: gate $gate has no lane in $gate_channel"
        }
    }

    # wells and tap rings around their members
    foreach {well kind net} $wells {
        lassign [lindex [dict get $extent $well] 0] x0 y0 x1 y1
        foreach member [dict get $extent $well] {
            lassign $member a b c d
            set x0 [expr {min($x0, $a)}]
            set y0 [expr {min($y0, $b)}]
            set x1 [expr {max($x1, $c)}]
            set y1 [expr {max($y1, $d)}]
        }
        # the ring passes 0.9 um above the diffusion to clear the gate contacts
        set sd_channel [dict get $row_sd [dict get $well_row $well]]
        set ring [list [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.9}]]
        box values {*}[lmap value $ring {um $value}]
        switch $kind {
            nwell {sky130::nwell_draw}
            sub {sky130::subconn_guard_draw}
            deep {
                # p-tap ring inside; the deep n-well reaches 1.5 um past it, so its n-well
                # ring (1.03 um inside the deep n-well) stays clear of the p-tap ring
                sky130::subconn_guard_draw
                lassign $ring rx0 ry0 rx1 ry1
                set outer [list [expr {$rx0 - 1.5}] [expr {$ry0 - 1.5}] [expr {$rx1 + 1.5}] [expr {$ry1 + 1.5}]]
                box values {*}[lmap value $outer {um $value}]
                sky130::deep_nwell_draw
                ring_tap $sd_channel VDD [expr {[lindex $outer 0] - 0.03}] [expr {[lindex $outer 1] - 0.03}]
            }
        }
        ring_tap $sd_channel $net [lindex $ring 0] [lindex $ring 1]
    }

    # straps reach into their lanes
    foreach {net x joined} $straps {
        foreach channel $joined {
            set index [lane $channel $net]
            if {$index eq ""} {error "strap $net at $x: no lane in $channel"}
            dict lappend segments [list $channel $index $net] $x
        }
    }

    # lanes, kept apart by the m2 space
    set spans {}
    dict for {key xs} $segments {
        lassign $key channel index net
        set y [lane_y $channel $index]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.19}]
        foreach other $spans {
            lassign $other other_net ox0 oy ox1
            if {$other_net ne $net && abs($oy - $y) < 0.52 && $x0 < $ox1 + 0.14 && $ox0 < $x1 + 0.14} {
                error "lane of $net in $channel meets $other_net at y $y"
            }
        }
        lappend spans [list $net $x0 $y $x1]
        rect m2 $x0 [expr {$y - 0.19}] $x1 [expr {$y + 0.19}]
        dict set span_of $channel $net [list $x0 $y $x1]
    }

    # straps, kept apart by the m3 space
    set placed {}
    foreach {net x joined} $straps {
        set ys [lmap channel $joined {lane_y $channel [lane $channel $net]}]
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        foreach other $placed {
            lassign $other other_net ox oy0 oy1
            if {$other_net ne $net && abs($ox - $x) < 0.7 && $y0 < $oy1 + 0.3 && $oy0 < $y1 + 0.3} {
                error "strap of $net at $x meets $other_net at $ox"
            }
        }
        lappend placed [list $net $x $y0 $y1]
        rect m3 [expr {$x - 0.2}] [expr {$y0 - 0.19}] [expr {$x + 0.2}] [expr {$y1 + 0.19}]
        foreach y $ys {via via2 0.28 $x $y}
    }

    # port labels
    set index 0
    foreach {net channel} $ports {
        lassign [dict get $span_of $channel $net] x0 y x1
        box values [um $x0] [um [expr {$y - 0.19}]] [um [expr {$x0 + 0.38}]] [um [expr {$y + 0.19}]]
        label $net c metal2
        port make [incr index]
    }
    foreach {net channel} $probes {
        lassign [dict get $span_of $channel $net] x0 y x1
        box values [um $x0] [um [expr {$y - 0.19}]] [um [expr {$x0 + 0.38}]] [um [expr {$y + 0.19}]]
        label $net c metal2
    }

    file mkdir [file dirname $output]
    file delete -force $output
    gds write $output
    if {![file exists $output]} {error "no GDS written"}
}

if {[catch build message]} {
    puts stderr "ccsense_core.tcl: $message"
    exit 1
}
exit 0
