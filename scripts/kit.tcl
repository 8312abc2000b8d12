# Kit overlay for the whole-modulator stand-in: links to the installed ihp-sg13g2 kit, except
# psp103.osdi and psp103_nqs.osdi, which are built here from the kit's own Verilog-A with the
# Newton-limiting patch. The official sign-off never reads this tree.
#
# usage: tclsh scripts/kit.tcl PDK_ROOT PATCH BUILD_FOLDER

proc fail {message} {
    puts stderr "kit: $message"
    exit 1
}

proc run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        fail "[lindex $args 0] failed: $output"
    }
    return $output
}

# every entry of source as a link in target, except the names given
proc link_entries {source target skip} {
    file mkdir $target
    foreach path [glob -nocomplain -directory $source * .?*] {
        if {[file tail $path] eq ".."} {
            continue
        }
        set name [file tail $path]
        if {$name in $skip} {
            continue
        }
        file link -symbolic [file join $target $name] $path
    }
}

if {[llength $argv] != 3} {
    fail "usage: tclsh scripts/kit.tcl PDK_ROOT PATCH BUILD_FOLDER"
}
lassign $argv pdk_root patch build
set kit [file normalize [file join $pdk_root ihp-sg13g2]]
set patch [file normalize $patch]
set build [file normalize $build]
set source [file join $kit libs.tech verilog-a psp103]
foreach path [list $source [file join $kit libs.tech ngspice osdi] $patch] {
    if {![file exists $path]} {
        fail "missing $path"
    }
}
if {[auto_execok openvaf] eq ""} {
    fail "openvaf is not on PATH"
}

# patched copy of the model source
set work [file join $build kit_source]
file delete -force $work
file mkdir $work
foreach path [glob -directory $source *] {
    file copy $path $work
}
run patch -d $work -p1 -i $patch --forward --quiet

# overlay tree
set overlay [file join $build kit ihp-sg13g2]
file delete -force [file join $build kit]
link_entries $kit $overlay {libs.tech}
link_entries [file join $kit libs.tech] [file join $overlay libs.tech] {ngspice}
link_entries [file join $kit libs.tech ngspice] [file join $overlay libs.tech ngspice] {osdi}
set osdi [file join $overlay libs.tech ngspice osdi]
link_entries [file join $kit libs.tech ngspice osdi] $osdi {psp103.osdi psp103_nqs.osdi}

# limited models
foreach model {psp103 psp103_nqs} {
    run openvaf -D__NGSPICE__ --target_cpu generic -o [file join $osdi $model.osdi] [file join $work $model.va]
}
puts "kit overlay in [file join $build kit], PDK_ROOT=[file join $build kit]"
