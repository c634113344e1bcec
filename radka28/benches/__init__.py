"""Command benches of the radka28 macro"""
