# File text

namespace eval char {}

# Whole text of a file
proc char::read_text {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# Text to a file, renamed into place once whole
proc char::write_text {path text} {
    file mkdir [file dirname $path]
    set file [open $path.part w]
    puts -nonewline $file $text
    close $file
    file rename -force $path.part $path
}
