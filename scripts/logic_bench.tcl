# trim-search logic around the model, parameter cases, then one run per trim table
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib icarus.tcl]

set work [::icarus::work_folder $root]
set image [file join $work logic_bench.vvp]

cd $root
set tables {tests/cases/trim_table_segments.txt tests/cases/trim_table_halves.txt}

set sources {tb/logic_bench.sv rtl/trim_search.sv model/okemod_model.sv}

if {[catch {
    ::icarus::compile $image $sources

    # a trim table reaches every model instance, so each table has a run of its own
    ::icarus::figure [::icarus::run $image] failures
    foreach table $tables {
        ::icarus::figure [::icarus::run $image +trim_table=$table] failures
    }
} message]} {
    puts stderr "logic_bench: $message"
    exit 1
}
