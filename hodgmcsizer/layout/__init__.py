"""Drawing primitives and the Magic Tcl writer"""
