# Tests of the document check that make test runs on doc/*.rst
package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root scripts check_doc.py]
set python [expr {[info exists ::env(DOC_PYTHON)] ? $::env(DOC_PYTHON) : "python3"}]

proc check {args} {
    global python script
    list [catch {exec $python $script {*}$args 2>@1} output] $output
}

test doc-1 {a clean document builds} -body {
    lindex [check [file join $cases doc_clean.rst]] 0
} -result 0

test doc-2 {text in a table's column margin fails} -body {
    check [file join $cases doc_margin.rst]
} -match glob -result {1 *Malformed table*}

test doc-3 {one bad document among good ones fails the run} -body {
    lindex [check [file join $cases doc_clean.rst] [file join $cases doc_margin.rst] [file join $cases doc_clean.rst]] 0
} -result 1

test doc-4 {a missing document fails} -body {
    check [file join $cases no_such.rst]
} -match glob -result {1 *No such file*}

test doc-5 {no document at all fails} -body {
    check
} -match glob -result {1 *no documents given*}

cleanupTests
