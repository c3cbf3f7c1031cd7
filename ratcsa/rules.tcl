namespace eval ratcsa {
    # key -> {value citation magic}: value in um, citation the rule of the
    # SkyWater SKY130 design rule manual, magic the rule tag in the DRC
    # message of the kit's Magic technology file (- where Magic has none)
    variable rules [dict create]
}

proc ratcsa::Rule {key value citation magic} {
    variable rules
    dict set rules $key [list $value $citation $magic]
}

# GRID
ratcsa::Rule grid                          0.005   x.1b                       -

# N-WELL
ratcsa::Rule nwell.width                   0.84    nwell.1                    nwell.1
ratcsa::Rule nwell.pdiff_enclosure         0.18    difftap.8                  diff/tap.8
ratcsa::Rule nwell.ntap_enclosure          0.18    difftap.10                 diff/tap.10
ratcsa::Rule nwell.ptap_space              0.13    difftap.11                 diff/tap.11

# DIFFUSION AND TAP
ratcsa::Rule diff.width                    0.15    difftap.1                  diff/tap.1
ratcsa::Rule diff.gate_width               0.42    difftap.2                  diff/tap.2
ratcsa::Rule diff.space                    0.27    difftap.3                  diff/tap.3

# POLY
ratcsa::Rule poly.width                    0.15    poly.1a                    poly.1a
ratcsa::Rule poly.lvt_pfet_length          0.35    poly.1b                    poly.1b
ratcsa::Rule poly.space                    0.21    poly.2                     poly.2
ratcsa::Rule poly.diff_space               0.075   poly.4                     poly.4
ratcsa::Rule poly.tap_space                0.055   poly.5                     poly.5
ratcsa::Rule poly.diff_overhang            0.25    poly.7                     poly.7
ratcsa::Rule poly.endcap                   0.13    poly.8                     poly.8

# LICON
ratcsa::Rule licon.size                    0.17    licon.1                    licon.1
ratcsa::Rule licon.space                   0.17    licon.2                    licon.2
ratcsa::Rule licon.diff_enclosure          0.04    licon.5a                   licon.5a
ratcsa::Rule licon.diff_enclosure_end      0.06    licon.5c                   licon.5c
ratcsa::Rule licon.tap_enclosure_end       0.12    licon.7                    licon.7
ratcsa::Rule licon.poly_enclosure          0.05    licon.8                    licon.8
ratcsa::Rule licon.poly_enclosure_end      0.08    licon.8a                   licon.8a
ratcsa::Rule licon.gate_space              0.055   licon.11                   licon.11
ratcsa::Rule licon.poly_diff_space         0.19    licon.14                   licon.14
ratcsa::Rule licon.poly_pdiff_space        0.235   {licon.9 + psdm.5a}        {licon.9 + psdm.5a}

# LOCAL INTERCONNECT
ratcsa::Rule li.width                      0.17    li.1                       li.1
ratcsa::Rule li.space                      0.17    li.3                       li.3
ratcsa::Rule li.licon_enclosure_end        0.08    li.5                       li.5
ratcsa::Rule li.area                       0.0561  li.6                       li.6

# MCON
ratcsa::Rule mcon.size                     0.17    ct.1                       mcon.1
ratcsa::Rule mcon.space                    0.19    ct.2                       mcon.2

# METAL 1
ratcsa::Rule m1.width                      0.14    m1.1                       met1.1
ratcsa::Rule m1.space                      0.14    m1.2                       met1.2
ratcsa::Rule m1.area                       0.083   m1.6                       met1.6
ratcsa::Rule m1.mcon_enclosure             0.03    m1.4                       met1.4
ratcsa::Rule m1.mcon_enclosure_end         0.06    m1.5                       met1.5

# VIA1 (Magic draws a via area that holds the cut and its met1 enclosure)
ratcsa::Rule via1.size                     0.26    {via.1a + 2 * via.4a}      {via.1a + 2 * via.4a}
ratcsa::Rule via1.m1_enclosure_end         0.03    {via.5a - via.4a}          {via.5a - via.4a}
ratcsa::Rule via1.m2_enclosure_end         0.03    {m2.5 - m2.4}              {met2.5 - met2.4}

# METAL 2
ratcsa::Rule m2.width                      0.14    m2.1                       met2.1
ratcsa::Rule m2.space                      0.14    m2.2                       met2.2
ratcsa::Rule m2.area                       0.0676  m2.6                       met2.6

# VIA2
ratcsa::Rule via2.size                     0.28    {via2.1a + 2 * via2.4}     {via2.1a + 2 * via2.4}
ratcsa::Rule via2.m2_enclosure_end         0.045   {via2.4a - via2.4}         {via2.4a - via2.4}
ratcsa::Rule via2.m3_enclosure             0.025   m3.4                       met3.4

# METAL 3
ratcsa::Rule m3.width                      0.3     m3.1                       met3.1
ratcsa::Rule m3.space                      0.3     m3.2                       met3.2
ratcsa::Rule m3.wide_space                 0.4     m3.3d                      met3.3d
ratcsa::Rule m3.area                       0.24    m3.6                       met3.6

# VIA3
ratcsa::Rule via3.size                     0.32    {via3.1 + 2 * via3.4}      {via3.1 + 2 * via3.4}
ratcsa::Rule via3.m3_enclosure_end         0.03    {via3.5 - via3.4}          {via3.5 - via3.4}
ratcsa::Rule via3.m4_enclosure             0.005   {m4.3 - via3.4}            {met4.3 - via3.4}

# METAL 4
ratcsa::Rule m4.width                      0.3     m4.1                       met4.1
ratcsa::Rule m4.space                      0.3     m4.2                       met4.2
ratcsa::Rule m4.wide_space                 0.4     m4.5b                      met4.5b
ratcsa::Rule m4.area                       0.24    m4.4a                      met4.4a

# MIM CAPACITOR
ratcsa::Rule capm.width                    1.0     capm.1                     capm.1
ratcsa::Rule capm.space                    0.84    capm.2a                    capm.2a
ratcsa::Rule capm.plate_space              1.2     capm.2b                    -
ratcsa::Rule capm.m3_enclosure             0.14    capm.3                     capm.3
ratcsa::Rule capm.contact_enclosure        0.08    {capm.4 - via3.4}          {capm.4 - via3.4}
ratcsa::Rule capm.via2_space               0.1     {capm.8 - via2.4}          {capm.8 - via2.4}
ratcsa::Rule capm.m3_space                 1.34    capm.11                    capm.11
ratcsa::Rule capm.contact_size             0.32    {via3.1 + 2 * via3.4}      {via3.1 + 2 * via3.4}
ratcsa::Rule capm.contact_m4_enclosure_end 0.005   {m4.3 - via3.4}            {met4.3 - via3.4}

# RULE ACCESS

proc ratcsa::rule {key} {
    variable rules
    return [lindex [dict get $rules $key] 0]
}

proc ratcsa::cite {key} {
    variable rules
    return [lindex [dict get $rules $key] 1]
}

# A rule in Magic internal units
proc ratcsa::U {key} {
    return [Internal [rule $key]]
}

dict for {key entry} $ratcsa::rules {
    if {![ratcsa::OnGrid [lindex $entry 0]] && $key ni {li.area m1.area m2.area m3.area m4.area}} {
        error "ratcsa: rule $key ([lindex $entry 0] um) is off the grid"
    }
}
unset key entry
