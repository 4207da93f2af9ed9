# Table picks

source [file join [file dirname [file normalize [info script]]] common.tcl]

test table-largest-order {the larger of two unequal values is found in either order} {
    list [lace::table::largest {2 3}] [lace::table::largest {3 2}] [lace::table::largest {-1 -4}] [lace::table::largest {-4 -1}]
} {1 0 0 1}

test table-largest-ties {ties go to the first of the largest} {
    list [lace::table::largest {2 3 3}] [lace::table::largest {3 3 2}] [lace::table::largest {5 5 5}]
} {1 0 0}

test table-largest-one {a single value is its own largest} {
    lace::table::largest {7}
} 0

test table-largest-empty {an empty list has no largest} -body {
    lace::table::largest {}
} -returnCodes error -result {nothing to compare}

cleanupTests
