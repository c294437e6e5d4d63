# The sizing grid: the specification's corners, each at every temperature
# and supply that the cheap rows run at (tests/sizer.test holds it equal to
# signoff/sdm.limits.toml)

namespace eval gomtra {
    # name process resistors capacitors
    variable corners {
        tt           tt nom  nom
        ss_cold_low  ss high high
        ss_hot_low   ss low  high
        ff_hot_low   ff low  low
        fs_cold_low  fs high low
        sf_hot_high  sf low  high
        ff_cold_high ff high low
    }
    variable temperatures {-40 27 125}
    variable supplies {3.0 5.5}
}

# Grid points as dicts, in signoff's order: corner, then temperature, then supply
proc gomtra::grid {} {
    variable corners
    variable temperatures
    variable supplies
    set points {}
    foreach {name process res cap} $corners {
        foreach temp $temperatures {
            foreach vdd $supplies {
                lappend points [dict create corner $name process $process \
                    res $res cap $cap temp $temp vdd $vdd \
                    name [point_name $name $temp $vdd]]
            }
        }
    }
    return $points
}

# A point as signoff writes it in spec/values.csv
proc gomtra::point_name {corner temp vdd} {
    format "%s temp=%.1f vdd=%.1f" $corner $temp $vdd
}
