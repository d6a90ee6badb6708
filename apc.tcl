#!/usr/bin/env tclsh
# apc: the command of the apc cell library. 'tclsh apc.tcl help' lists what it does.
lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require apc
exit [apc::main $argv]
