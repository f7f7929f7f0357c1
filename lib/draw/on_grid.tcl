# Manufacturing grid

# round a length in um onto the 5 nm grid
proc okaweave::draw::on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}
