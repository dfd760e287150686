package require json

namespace eval spec {
    variable vars {}
}

# [vars] of the specification, read by python3's tomllib
proc spec::load {path} {
    variable vars
    if {![file readable $path]} {
        error "spec: $path: file not found"
    }
    set reader {
import json, sys, tomllib
with open(sys.argv[1], "rb") as handle:
    print(json.dumps(tomllib.load(handle).get("vars", {})))
}
    if {[catch {exec python3 -c $reader $path 2>@1} text]} {
        error "spec: $path: cannot be read ($text)"
    }
    set vars [json::json2dict $text]
    return $vars
}

proc spec::get {key} {
    variable vars
    if {![dict exists $vars $key]} {
        error "spec: \[vars\] has no $key"
    }
    return [dict get $vars $key]
}
