addpath build/layout

# checked flat, because the generated device cells alone lack the wells and
# markers that their parent draws around them
if {[catch {
    load int1
    flatten int1_flat
    load int1_flat
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc listall count total]
    if {![string is integer -strict $errors]} {
        error "int1: magic drc gave no count"
    }
    puts "magic drc errors: $errors"
    if {$errors > 0} {
        puts [drc listall why]
    }
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
