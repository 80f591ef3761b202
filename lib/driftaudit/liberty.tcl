package require Tcl 8.6

namespace eval ::driftaudit::liberty {
    namespace export read attr attrs complex complexes groups table header_info format quote

    # Strings may not hold a bare newline, so an unterminated string is caught on its own line.
    variable tokenPattern {"[^"\n]*(?:\\\n[^"\n]*)*"|/\*(?:[^*]|\*+[^*/])*\*+/|\\\n|[{}():;,]|[^\s{}():;,"\\/]+|\S}
    variable namePattern {^[A-Za-z_][A-Za-z0-9_]*$}
    variable numberPattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    # Per-read state, cleared when read returns
    variable text ""
    variable path ""
    variable lineOffsets {0}
    variable lineNumbers {1}
    variable tokens {}
    variable position 0
    variable argumentOffsets {}

    # ERRORS AND LINES

    proc Fail {offset message} {
        variable path
        throw {DRIFTAUDIT LIBERTY} "$path:[LineOf $offset]: $message"
    }

    proc LineOf {offset} {
        variable text
        variable lineOffsets
        variable lineNumbers
        set index [lsearch -sorted -integer -bisect $lineOffsets $offset]
        set from [lindex $lineOffsets $index]
        set line [lindex $lineNumbers $index]
        if {$offset > $from} {
            set segment [string range $text $from [expr {$offset - 1}]]
            incr line [expr {[llength [split $segment \n]] - 1}]
            if {$index == [llength $lineOffsets] - 1} {
                lappend lineOffsets $offset
                lappend lineNumbers $line
            }
        }
        return $line
    }

    proc Describe {group} {
        set line ?
        if {[dict exists $group line]} {
            set line [dict get $group line]
        }
        set args {}
        if {[dict exists $group args]} {
            set args [dict get $group args]
        }
        return "[dict get $group type] ([join $args {, }]) at line $line"
    }

    # TOKENS
    # A token is {KIND TEXT OFFSET}, KIND one of w (word), s (string), c (comment), p (punctuation).

    proc Tokenize {start end} {
        variable text
        variable tokenPattern
        set region [string range $text $start [expr {$end - 1}]]
        set result {}
        foreach match [regexp -all -inline -indices -- $tokenPattern $region] {
            lassign $match first last
            set word [string range $region $first $last]
            set offset [expr {$start + $first}]
            switch -- [string index $word 0] {
                \" {
                    if {[string length $word] == 1} {
                        Fail $offset "unterminated string"
                    }
                    lappend result [list s $word $offset]
                }
                / {
                    if {[string length $word] > 1} {
                        lappend result [list c $word $offset]
                    } elseif {[string index $region $last+1] eq "*"} {
                        Fail $offset "unterminated comment"
                    } else {
                        Fail $offset "unexpected character '/'"
                    }
                }
                \\ {
                    if {[string length $word] == 1} {
                        Fail $offset "backslash not followed by a newline"
                    }
                }
                \{ - \} - ( - ) - : - \; - , { lappend result [list p $word $offset] }
                default { lappend result [list w $word $offset] }
            }
        }
        return $result
    }

    # First token at or after start as {FIRST LAST}, or {} at the end of the text. The
    # search runs on a window of the text because a regexp on the whole text would convert
    # all of it to Unicode, which costs more than the rest of the read.
    proc NextMatch {start} {
        variable text
        variable tokenPattern
        set size [string length $text]
        set width 4096
        while {$start < $size} {
            set region [string range $text $start [expr {$start + $width - 1}]]
            set whole [expr {$start + $width >= $size}]
            if {![regexp -indices -- $tokenPattern $region match]} {
                if {$whole} {
                    break
                }
                incr start $width
                continue
            }
            lassign $match first last
            if {$whole || ($last + 1 < [string length $region]
                    && !($first == $last && [string index $region $first] in {\" / \\}))} {
                return [list [expr {$start + $first}] [expr {$start + $last}]]
            }
            incr start $first
            set width [expr {$width * 2}]
        }
        return {}
    }

    # Next brace outside strings and comments at or after start, or -1 at the end of the text
    proc NextBrace {start} {
        variable text
        set at $start
        while {[llength [set match [NextMatch $at]]]} {
            lassign $match first last
            switch -- [string range $text $first $last] {
                \{ - \} { return $first }
                \" { Fail $first "unterminated string" }
                / {
                    if {[string index $text $last+1] eq "*"} {
                        Fail $first "unterminated comment"
                    }
                }
            }
            set at [expr {$last + 1}]
        }
        return -1
    }

    proc Unquote {word} {
        if {[regexp {^"([^"]*)"$} $word -> inner]} {
            return [string map {\\\n {}} $inner]
        }
        return $word
    }

    # PARSER
    # Works on the token list in the tokens variable from the index in position.

    proc Take {} {
        variable tokens
        variable position
        set token [lindex $tokens $position]
        incr position
        return $token
    }

    proc IsPunct {token char} {
        expr {[lindex $token 0] eq "p" && [lindex $token 1] eq $char}
    }

    proc EndOffset {} {
        variable tokens
        variable text
        if {[llength $tokens]} {
            return [lindex $tokens end 2]
        }
        return [string length $text]
    }

    # Arguments after an opening parenthesis, up to and including the closing one. The
    # offset of each argument is left in argumentOffsets.
    proc ParseArgs {name open} {
        variable argumentOffsets {}
        set result {}
        set expectArg 1
        while 1 {
            set token [Take]
            if {$token eq ""} {
                Fail $open "unbalanced parentheses: '(' after $name is never closed"
            }
            lassign $token kind word offset
            switch -- $kind {
                c { continue }
                s - w {
                    if {!$expectArg} {
                        Fail $offset "missing ',' between arguments of $name"
                    }
                    if {$kind eq "s"} {
                        set word [Unquote $word]
                    }
                    lappend result $word
                    lappend argumentOffsets $offset
                    set expectArg 0
                }
                p {
                    if {$word eq ")"} {
                        if {$expectArg && [llength $result]} {
                            Fail $offset "empty argument in $name"
                        }
                        return $result
                    }
                    if {$word eq ","} {
                        if {$expectArg} {
                            Fail $offset "empty argument in $name"
                        }
                        set expectArg 1
                        continue
                    }
                    Fail $open "unbalanced parentheses: '(' after $name is not closed before '$word'"
                }
            }
        }
    }

    proc ParseSimple {name colon} {
        variable text
        set values 0
        while 1 {
            set token [Take]
            if {$token eq ""} {
                Fail $colon "attribute $name is not closed by ';'"
            }
            lassign $token kind word offset
            if {$kind eq "p"} {
                if {$word ne ";"} {
                    Fail $colon "attribute $name is not closed by ';'"
                }
                break
            }
            if {$kind ne "c"} {
                incr values
            }
        }
        set raw [string trim [string range $text $colon+1 $offset-1]]
        if {!$values} {
            Fail $colon "attribute $name has no value"
        }
        regsub -all {"[^"]*"|/\*(?:[^*]|\*+[^*/])*\*+/|\\\n} $raw {} bare
        if {[string first \n $bare] >= 0} {
            Fail $colon "attribute $name is not closed by ';' on its line"
        }
        return $raw
    }

    # Next token that is not a comment, or {} at the end
    proc TakeCode {} {
        set token [Take]
        while {[lindex $token 0] eq "c"} {
            set token [Take]
        }
        return $token
    }

    # One statement, as {item ENTRY}, {skip}, {close} or {open TYPE ARGS OFFSET}
    proc ParseStatement {keepComments} {
        variable namePattern
        set token [Take]
        lassign $token kind word offset
        switch -- $kind {
            c {
                if {$keepComments} {
                    return [list item [list comment [string range $word 2 end-2]]]
                }
                return skip
            }
            p {
                if {$word eq "\}"} {
                    return close
                }
                if {$word eq "\{"} {
                    Fail $offset "unbalanced braces: '\{' without a group name"
                }
                if {$word eq ")"} {
                    Fail $offset "unbalanced parentheses: ')' without '('"
                }
                Fail $offset "statement does not parse: starts with '$word'"
            }
            s {
                Fail $offset "statement does not parse: starts with a string"
            }
        }
        if {![regexp $namePattern $word]} {
            Fail $offset "statement does not parse: '$word' is not a name"
        }
        set next [TakeCode]
        if {$next eq ""} {
            Fail $offset "statement $word does not parse: text ends"
        }
        if {[IsPunct $next :]} {
            return [list item [list attr $word [ParseSimple $word [lindex $next 2]]]]
        }
        if {![IsPunct $next (]} {
            Fail $offset "statement $word does not parse: expected ':' or '(' but found '[lindex $next 1]'"
        }
        set arguments [ParseArgs $word [lindex $next 2]]
        return [ParseComplexOrGroup $word $arguments $offset $keepComments]
    }

    # End of a statement after its arguments, a semicolon for a complex attribute or an
    # opening brace for a group
    proc ParseComplexOrGroup {word arguments offset keepComments} {
        variable tokens
        variable position
        set after [TakeCode]
        if {[IsPunct $after ";"]} {
            if {$word eq "values"} {
                CheckRows $arguments
            }
            return [list item [list complex $word $arguments]]
        }
        if {[IsPunct $after "\{"]} {
            if {$position == [llength $tokens]} {
                return [list open $word $arguments $offset]
            }
            set items [ParseItems $keepComments]
            CheckShape $word $items $offset
            return [list item [list group [dict create type $word args $arguments line [LineOf $offset] items $items]]]
        }
        if {$after eq ""} {
            Fail $offset "statement $word does not parse: text ends"
        }
        Fail [lindex $after 2] "statement $word does not parse: expected ';' or '\{' after ')'"
    }

    # TABLE SHAPE
    # Rows of one values attribute must agree with each other, and a table that carries both
    # of its indexes must match them. A table that may take an index from its template is
    # left to the table procedure, because the template can lie outside what was parsed.

    proc CheckRows {rows} {
        variable argumentOffsets
        set width [llength [split [lindex $rows 0] ,]]
        foreach row [lrange $rows 1 end] offset [lrange $argumentOffsets 1 end] {
            set count [llength [split $row ,]]
            if {$count != $width} {
                Fail $offset "values row has $count numbers, the first row has $width"
            }
        }
    }

    proc CheckShape {type items offset} {
        foreach item $items {
            if {[lindex $item 0] eq "complex" && [lindex $item 1] in {index_1 index_2 index_3 values}} {
                set found([lindex $item 1]) [lindex $item 2]
            }
        }
        if {![info exists found(values)] || ![info exists found(index_1)]
                || ![info exists found(index_2)] || [info exists found(index_3)]} {
            return
        }
        set rows [llength $found(values)]
        set width [llength [split [lindex $found(values) 0] ,]]
        set points [llength [split [join $found(index_1) ,] ,]]
        set columns [llength [split [join $found(index_2) ,] ,]]
        if {$rows != $points || $width != $columns} {
            Fail $offset "$type values are $rows by $width, index_1 and index_2 give $points by $columns"
        }
    }

    # Entries up to the closing brace of the group
    proc ParseItems {keepComments} {
        variable tokens
        variable position
        set items {}
        while 1 {
            if {$position >= [llength $tokens]} {
                Fail [EndOffset] "unbalanced braces: group is not closed"
            }
            set result [ParseStatement $keepComments]
            switch -- [lindex $result 0] {
                item { lappend items [lindex $result 1] }
                close { return $items }
                open { Fail [lindex $result 3] "unbalanced braces: group is not closed" }
            }
        }
    }

    # Entries of a stretch of the library body, ending at the opening brace of a child group
    proc ParseChunk {keepComments} {
        variable tokens
        variable position
        set items {}
        while {$position < [llength $tokens]} {
            set result [ParseStatement $keepComments]
            switch -- [lindex $result 0] {
                item { lappend items [lindex $result 1] }
                close { Fail [EndOffset] "unbalanced braces: '\}' without '\{'" }
                open { return [list $items [lrange $result 1 end]] }
            }
        }
        return [list $items {}]
    }

    proc UseTokens {list} {
        variable tokens $list
        variable position 0
    }

    # BRACE SCAN
    # Finds the library group and the extent of every group directly inside it. A stretch
    # between two brace characters is taken as it stands when it holds an even number of
    # quotes and no comment; otherwise the tokenizer walks it to find the real brace.

    # Offsets of comment openings, ending with the size of the text. They are found without
    # a search that would convert the text to Unicode.
    proc CommentOpenings {} {
        variable text
        set comments {}
        set at -1
        foreach piece [split $text /] {
            if {$at >= 0 && [string index $piece 0] eq "*"} {
                lappend comments $at
            }
            incr at [string length $piece]
            incr at
        }
        lappend comments [string length $text]
        return $comments
    }

    proc ScanBraces {} {
        variable text
        set size [string length $text]
        set depth 0
        set position 0
        set skipTo -1
        set children {}
        set comments [CommentOpenings]
        set nextComment [lindex $comments 0]
        set commentIndex 0

        foreach part [split $text "\{"] {
            set pieces [split $part "\}"]
            set count [llength $pieces]
            set index 0
            foreach content $pieces {
                incr index
                set start $position
                set end [expr {$start + [string length $content]}]
                if {$end >= $size} {
                    break
                }
                set position [expr {$end + 1}]
                set clean 0
                if {$end < $skipTo} {
                    continue
                }
                while {$nextComment < $start} {
                    set nextComment [lindex $comments [incr commentIndex]]
                }
                if {$end > $skipTo} {
                    if {$nextComment >= $end && [llength [split $content \"]] % 2} {
                        set clean 1
                    } else {
                        set skipTo [NextBrace $start]
                        if {$skipTo < 0} {
                            set skipTo $size
                        }
                        if {$end < $skipTo} {
                            continue
                        }
                    }
                }

                # opening or closing brace
                if {$index == $count} {
                    if {$depth >= 2 && $clean && [string match *cell* $content]} {
                        CheckNotCell $content $end $open($depth)
                    }
                    incr depth
                    set open($depth) $end
                } else {
                    if {$depth == 0} {
                        Fail $end "unbalanced braces: '\}' without '\{'"
                    }
                    if {$depth == 2} {
                        lappend children [list $open(2) $end]
                    }
                    incr depth -1
                    if {$depth == 0} {
                        return [list $open(1) $end $children]
                    }
                }
            }
        }

        if {$depth > 0} {
            FailUnclosed $open($depth) [expr {$depth == 1}] $children
        }
        Fail $size "no library group"
    }

    # A cell group opens only in the library group, so a cell one level deeper means that
    # a closing brace was lost above it.
    proc CheckNotCell {content end parent} {
        if {[regexp {(?:^|[\s;{}])cell\s*\([^()]*\)\s*$} $content]} {
            Fail $end "a cell group opens inside the group at line [LineOf $parent],\
                so a closing brace is missing above this line"
        }
    }

    proc FailUnclosed {open library children} {
        set message "unbalanced braces: the group that opens here is never closed"
        if {$library && [llength $children]} {
            append message ", the last group inside it opens at line\
                [LineOf [lindex $children end 0]]"
        }
        Fail $open $message
    }

    # READER

    proc read {file cells} {
        variable text
        variable path $file
        variable lineOffsets {0}
        variable lineNumbers {1}
        try {
            if {![file isfile $file]} {
                throw {DRIFTAUDIT LIBERTY} "$file: no such file"
            }
            set channel [open $file r]
            try {
                fconfigure $channel -encoding utf-8 -translation auto
                set text [::read $channel]
            } finally {
                close $channel
            }
            return [Parse $file $cells]
        } trap {DRIFTAUDIT LIBERTY} {message} {
            return -code error -errorcode {DRIFTAUDIT LIBERTY} $message
        } finally {
            set text ""
            UseTokens {}
        }
    }

    proc Parse {file cells} {
        lassign [ScanBraces] libraryOpen libraryClose children
        set header [ParseHead $libraryOpen]
        lassign [ParseBody $libraryOpen $libraryClose $children $cells] items found
        dict set header items $items

        # after the library
        set after [NextToken [expr {$libraryClose + 1}]]
        if {$after >= 0} {
            Fail $after "text after the library group, which closes at line [LineOf $libraryClose]"
        }

        set result {}
        foreach name $cells {
            if {![dict exists $found $name]} {
                throw {DRIFTAUDIT LIBERTY} "$file: no cell $name in this file"
            }
            dict set result $name [dict get $found $name]
        }
        return [dict create path $file header $header cells $result]
    }

    # The library group with its name and no entries yet
    proc ParseHead {libraryOpen} {
        variable tokens
        UseTokens [Tokenize 0 $libraryOpen]
        set first [lindex $tokens 0 2]
        lappend tokens [list p "\{" $libraryOpen]
        lassign [ParseChunk 0] before head
        if {[llength $before]} {
            Fail $first "text before the library group"
        }
        lassign $head type arguments offset
        if {$type ne "library"} {
            Fail $offset "expected a library group, found $type"
        }
        return [dict create type library args $arguments line [LineOf $offset] items {}]
    }

    # Entries of the library group as {ITEMS FOUND}, FOUND holding the wanted cells by
    # name. Other cells are passed over without parsing when their name is plain.
    proc ParseBody {libraryOpen libraryClose children cells} {
        variable text
        foreach name $cells {
            set wanted($name) 1
        }
        set items {}
        set found {}
        set from [expr {$libraryOpen + 1}]
        foreach child $children {
            lassign $child open close
            set start $from
            set from [expr {$close + 1}]
            if {[regexp {^\s*cell\s*\(\s*"([^"\n]*)"\s*\)\s*$} [string range $text $start $open-1] -> name]
                    && ![info exists wanted($name)]} {
                continue
            }
            UseTokens [concat [Tokenize $start $open] \
                [list [list p "\{" $open]]]
            lassign [ParseChunk 1] before head
            lappend items {*}$before
            lassign $head type arguments offset
            if {$type eq "cell"} {
                set name [lindex $arguments 0]
                if {![info exists wanted($name)]} {
                    continue
                }
                if {[dict exists $found $name]} {
                    Fail $offset "cell $name appears a second time, first at line\
                        [dict get $found $name line]"
                }
                set line [LineOf $offset]
                UseTokens [Tokenize [expr {$open + 1}] [expr {$close + 1}]]
                dict set found $name [dict create type cell args $arguments line $line \
                    items [ParseItems 0]]
            } else {
                set line [LineOf $offset]
                UseTokens [Tokenize [expr {$open + 1}] [expr {$close + 1}]]
                lappend items [list group [dict create type $type args $arguments line $line \
                    items [ParseItems 1]]]
            }
        }
        UseTokens [Tokenize $from [expr {$libraryClose + 1}]]
        lappend items {*}[ParseItems 1]
        return [list $items $found]
    }

    # Offset of the first token that is not a comment, or -1
    proc NextToken {start} {
        variable text
        set at $start
        while {[llength [set match [NextMatch $at]]]} {
            lassign $match first last
            if {[string range $text $first $first+1] ne "/*" || $last == $first} {
                return $first
            }
            set at [expr {$last + 1}]
        }
        return -1
    }

    # ACCESS

    proc attr {group name args} {
        if {[llength $args] > 1} {
            return -code error "wrong # args: should be \"attr group name ?default?\""
        }
        foreach item [dict get $group items] {
            if {[lindex $item 0] eq "attr" && [lindex $item 1] eq $name} {
                return [Unquote [lindex $item 2]]
            }
        }
        if {[llength $args]} {
            return [lindex $args 0]
        }
        return -code error "no attribute $name in [Describe $group]"
    }

    proc attrs {group} {
        set result {}
        foreach item [dict get $group items] {
            if {[lindex $item 0] eq "attr"} {
                dict set result [lindex $item 1] [Unquote [lindex $item 2]]
            }
        }
        return $result
    }

    proc complex {group name} {
        foreach item [dict get $group items] {
            if {[lindex $item 0] eq "complex" && [lindex $item 1] eq $name} {
                return [lindex $item 2]
            }
        }
        return -code error "no complex attribute $name in [Describe $group]"
    }

    proc complexes {group name} {
        set result {}
        foreach item [dict get $group items] {
            if {[lindex $item 0] eq "complex" && [lindex $item 1] eq $name} {
                lappend result [lindex $item 2]
            }
        }
        return $result
    }

    proc groups {group type args} {
        if {[llength $args] > 1} {
            return -code error "wrong # args: should be \"groups group type ?name?\""
        }
        set result {}
        foreach item [dict get $group items] {
            if {[lindex $item 0] ne "group"} {
                continue
            }
            set child [lindex $item 1]
            if {[dict get $child type] ne $type} {
                continue
            }
            if {[llength $args] && [lindex [dict get $child args] 0] ne [lindex $args 0]} {
                continue
            }
            lappend result $child
        }
        return $result
    }

    # TABLES

    proc Numbers {group what list} {
        variable numberPattern
        set result {}
        foreach field [split [string map {\\\n " "} $list] ,] {
            set field [string trim $field]
            if {![regexp $numberPattern $field]} {
                return -code error "line [dict get $group line]: [dict get $group type]\
                    ([join [dict get $group args] {, }]) $what has '$field', not a number"
            }
            lappend result [expr {double($field)}]
        }
        return $result
    }

    proc Template {header name kind} {
        set order {lu_table_template power_lut_template}
        if {[string match *power* $kind]} {
            set order [lreverse $order]
        }
        foreach type $order {
            set found [groups $header $type $name]
            if {[llength $found]} {
                return [lindex $found 0]
            }
        }
        return ""
    }

    proc table {group {header ""}} {
        set where "line [dict get $group line]: [dict get $group type]\
            ([join [dict get $group args] {, }])"
        set template [lindex [dict get $group args] 0]
        set rows [complexes $group values]
        if {[llength $rows] != 1} {
            return -code error "$where has [llength $rows] values attributes, not 1"
        }
        set rows [lindex $rows 0]
        if {[llength [complexes $group index_3]]} {
            return -code error "$where has index_3, and 3-D tables are not read"
        }
        if {$template eq "scalar"} {
            return [ScalarTable $group $rows $where]
        }
        lassign [TableIndexes $group $header $template $where] index_1 index_2
        set values [TableValues $group $rows $index_1 $index_2 $where]
        return [dict create template $template index_1 $index_1 index_2 $index_2 \
            values $values]
    }

    proc ScalarTable {group rows where} {
        if {[llength [complexes $group index_1]] || [llength [complexes $group index_2]]} {
            return -code error "$where is scalar but has an index"
        }
        set values [Numbers $group values [join $rows ,]]
        if {[llength $rows] != 1 || [llength $values] != 1} {
            return -code error "$where is scalar but has [llength $values] values"
        }
        return [dict create template scalar index_1 {} index_2 {} values [list $values]]
    }

    # Both indexes, each from the group or else from its template
    proc TableIndexes {group header template where} {
        set source ""
        if {$header ne ""} {
            set source [Template $header $template [dict get $group type]]
        }
        foreach axis {index_1 index_2} variable {variable_1 variable_2} {
            set own [complexes $group $axis]
            if {[llength $own] > 1} {
                return -code error "$where has $axis [llength $own] times"
            }
            if {[llength $own]} {
                set index($axis) [Numbers $group $axis [join [lindex $own 0] ,]]
                if {$source ne "" && [attr $source $variable ""] eq ""} {
                    return -code error "$where has $axis, but template $template has no $variable"
                }
            } elseif {$source ne "" && [llength [complexes $source $axis]]} {
                set index($axis) [Numbers $source $axis [join [complex $source $axis] ,]]
            } elseif {$axis eq "index_1"} {
                if {$header ne "" && $source eq ""} {
                    return -code error "$where has no index_1, and the header has no template $template"
                }
                return -code error "$where has no index_1 of its own or from a template"
            } else {
                set index($axis) {}
            }
        }
        return [list $index(index_1) $index(index_2)]
    }

    # One row of values per index_1 point
    proc TableValues {group rows index_1 index_2 where} {
        set values {}
        if {[llength $index_2]} {
            if {[llength $rows] != [llength $index_1]} {
                return -code error "$where has [llength $rows] rows of values for\
                    [llength $index_1] index_1 points"
            }
            set width [llength $index_2]
        } else {
            if {[llength $rows] != 1} {
                return -code error "$where is 1-D but has [llength $rows] rows of values"
            }
            set width [llength $index_1]
        }
        set number 0
        foreach row $rows {
            incr number
            set row [Numbers $group values $row]
            if {[llength $row] != $width} {
                return -code error "$where values row $number has [llength $row] numbers, not $width"
            }
            lappend values $row
        }
        return $values
    }

    # HEADER

    proc HeaderNumber {header name {low ""} {high ""} {bounds ""}} {
        variable numberPattern
        set value [attr $header $name]
        if {![regexp $numberPattern $value]} {
            return -code error "header attribute $name is '$value', not a number"
        }
        set value [expr {double($value)}]
        if {$low ne "" && !($value > $low && ($bounds eq "closed" ? $value <= $high : $value < $high))} {
            return -code error "header attribute $name is $value, outside $low..$high"
        }
        return $value
    }

    proc header_info {library} {
        if {![dict exists $library type] && [dict exists $library header]} {
            set library [dict get $library header]
        }
        set info [HeaderUnits $library]
        set info [dict merge $info [HeaderThresholds $library]]

        # nominal point and supplies
        dict set info delay_model [attr $library delay_model ""]
        foreach name {nom_process nom_temperature nom_voltage} {
            if {[attr $library $name ""] eq ""} {
                dict set info $name ""
            } else {
                dict set info $name [HeaderNumber $library $name]
            }
        }
        set default [attr $library default_operating_conditions ""]
        dict set info default_operating_conditions $default
        dict set info voltage_map [VoltageMap $library]
        dict set info operating_conditions [OperatingConditions $library $default]
        dict set info driver_waveform [lindex [groups $library normalized_driver_waveform] 0]
        return $info
    }

    proc HeaderUnits {library} {
        variable numberPattern
        set info {}
        foreach {name pattern} {
            time_unit {^(1|10|100)(f|p|n|u)s$}
            voltage_unit {^(1|10|100)(m|)V$}
            leakage_power_unit {^(1|10|100)(f|p|n|u|m|)W$}
            current_unit {^(1|10|100)(n|u|m|)A$}
        } {
            set value [attr $library $name]
            if {![regexp $pattern $value]} {
                return -code error "header attribute $name is '$value', not a unit"
            }
            dict set info $name $value
        }
        set load [complex $library capacitive_load_unit]
        if {[llength $load] != 2 || ![regexp $numberPattern [lindex $load 0]]
                || [lindex $load 0] <= 0 || [lindex $load 1] ni {pf ff}} {
            return -code error "header capacitive_load_unit is '[join $load {, }]', not a unit"
        }
        dict set info capacitive_load_unit [list [expr {double([lindex $load 0])}] [lindex $load 1]]
        return $info
    }

    proc HeaderThresholds {library} {
        set info {}
        foreach name {
            input_threshold_pct_rise input_threshold_pct_fall
            output_threshold_pct_rise output_threshold_pct_fall
            slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        } {
            dict set info $name [HeaderNumber $library $name 0 100]
        }
        foreach edge {rise fall} {
            set lower [dict get $info slew_lower_threshold_pct_$edge]
            set upper [dict get $info slew_upper_threshold_pct_$edge]
            if {$lower >= $upper} {
                return -code error "header slew thresholds for $edge are $lower and $upper,\
                    lower not below upper"
            }
        }
        dict set info slew_derate_from_library \
            [HeaderNumber $library slew_derate_from_library 0 1 closed]
        return $info
    }

    proc VoltageMap {library} {
        variable numberPattern
        set voltages {}
        foreach entry [complexes $library voltage_map] {
            lassign $entry name value
            if {[llength $entry] != 2 || ![regexp $numberPattern $value]} {
                return -code error "header voltage_map ([join $entry {, }]) is not a name and a voltage"
            }
            if {[dict exists $voltages $name]} {
                return -code error "header voltage_map names $name twice"
            }
            dict set voltages $name [expr {double($value)}]
        }
        return $voltages
    }

    # Attributes of the default operating conditions, or of the first group when the header
    # names no default
    proc OperatingConditions {library default} {
        variable numberPattern
        if {$default ne ""} {
            set conditions [groups $library operating_conditions $default]
            if {![llength $conditions]} {
                return -code error "header names operating conditions $default but has no such group"
            }
        } else {
            set conditions [groups $library operating_conditions]
        }
        set values {}
        if {[llength $conditions]} {
            dict for {name value} [attrs [lindex $conditions 0]] {
                if {[regexp $numberPattern $value]} {
                    set value [expr {double($value)}]
                }
                dict set values $name $value
            }
        }
        return $values
    }

    # WRITER

    proc quote {string} {
        if {[string first \" $string] >= 0 || [string first \n $string] >= 0} {
            return -code error "cannot quote a string that holds a double quote or a newline: $string"
        }
        return "\"$string\""
    }

    proc FormatArgs {name arguments} {
        variable numberPattern
        set result {}
        foreach argument $arguments {
            if {($name ni {index_1 index_2 index_3 values} && [regexp $numberPattern $argument])
                    || ($name eq "define" && [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $argument])} {
                lappend result $argument
            } else {
                lappend result [quote $argument]
            }
        }
        return [join $result {, }]
    }

    proc FormatGroup {group indent} {
        variable namePattern
        foreach key {type args items} {
            if {![dict exists $group $key]} {
                return -code error "group has no $key: $group"
            }
        }
        set type [dict get $group type]
        if {![regexp $namePattern $type]} {
            return -code error "group type '$type' is not a name"
        }
        set inner "$indent    "
        set lines [list "$indent$type ([FormatArgs $type [dict get $group args]]) \{"]
        foreach item [dict get $group items] {
            lassign $item kind name value
            switch -- $kind {
                attr {
                    lappend lines [FormatSimple $name $value $inner]
                }
                complex {
                    lappend lines [FormatComplex $name $value $inner]
                }
                group {
                    lappend lines [FormatGroup [lindex $item 1] $inner]
                }
                comment {
                    if {[string first */ $name] >= 0} {
                        return -code error "comment holds '*/': $name"
                    }
                    lappend lines "$inner/*$name*/"
                }
                default {
                    return -code error "unknown entry kind '$kind' in [Describe $group]"
                }
            }
        }
        lappend lines "$indent\}"
        return [join $lines \n]
    }

    # A value that would read back as other tokens is refused
    proc FormatSimple {name value indent} {
        variable namePattern
        variable tokenPattern
        if {![regexp $namePattern $name]} {
            return -code error "attribute name '$name' is not a name"
        }
        set words [regexp -all -inline -- $tokenPattern $value]
        if {![llength $words] || [string trim $value] ne $value
                || [string first \n $value] >= 0} {
            return -code error "attribute $name value '$value' cannot be written"
        }
        foreach word $words {
            if {[string index $word 0] in [list \{ \} ( ) : \; , \\]
                    || $word in [list \" /]} {
                return -code error "attribute $name value '$value' cannot be written"
            }
        }
        return "$indent$name : $value;"
    }

    proc FormatComplex {name value indent} {
        variable namePattern
        if {![regexp $namePattern $name]} {
            return -code error "attribute name '$name' is not a name"
        }
        if {$name eq "values" && [llength $value] > 1} {
            set rows {}
            foreach row $value {
                lappend rows [quote $row]
            }
            return "$indent$name\([join $rows ", \\\n$indent    "]);"
        }
        return "$indent$name\([FormatArgs $name $value]);"
    }

    proc format {group {indent ""}} {
        return "[FormatGroup $group $indent]\n"
    }
}

# Which of NAMES have a cell group in the file at PATH, found in its text without
# parsing it.
proc ::driftaudit::liberty::present {path names} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set found {}
    foreach name $names {
        set at -1
        while {[set at [string first $name $text [expr {$at + 1}]]] >= 0} {
            set before [string range $text [expr {$at - 40}] [expr {$at - 1}]]
            set after [string range $text [expr {$at + [string length $name]}] [expr {$at + [string length $name] + 8}]]
            if {[regexp {\mcell\s*\(\s*"?$} $before] && [regexp {^"?\s*\)} $after]} {
                lappend found $name
                break
            }
        }
    }
    return $found
}
