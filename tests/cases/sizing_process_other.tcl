# Characterisation for tests/sizing.test whose input role was run at
# another current density than the design's.
set okaweave::fbdda::process {
    design {
        roles {
            input {model nfet_01v8 pol 1 w 10 l 1 fingers 8 id_finger 2e-6 vds 0.6}
        }
    }
}
