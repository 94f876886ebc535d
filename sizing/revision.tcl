# The commit of the tree, with -dirty when it has changes, for the first
# line of a generated table
proc revision {} {
    global root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]
            || [catch {exec git -C $root status --porcelain} changes]} {
        error "cannot read the git revision of $root"
    }
    return [expr {$changes eq "" ? $commit : "$commit-dirty"}]
}
