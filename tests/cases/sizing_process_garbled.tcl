# Deliberately garbled characterisation for tests/sizing.test: the
# brace of the tt entry is never closed.
set okaweave::fbdda::process {
    tt {vdd 1.8 temp 27 roles {input {w 40 l 1
}
