# tcltest file under Magic

# Magic would load extra command-line names as cells, so the test file
# comes in OKAWEAVE_TEST.
if {[catch {source $env(OKAWEAVE_TEST)} message]} {
    puts "magic_test: $message"
}
quit -noprompt
