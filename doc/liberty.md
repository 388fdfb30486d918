# Liberty commands

The four Liberty commands work on one lossless tree. A file is parsed into groups, simple attributes, complex attributes and comments in file order, and every value keeps its source text. A number that no command touched is written back exactly as read, and comments stay where they were. The writer lays the file out afresh with two spaces an indent level and one table row a line, so the text of an untouched library can differ from its source in white space only.

Every command that writes a file builds it under a hidden temporary name beside the output and renames it when complete. A command that fails leaves neither an output nor a partial file behind, and an existing file of the output's name is kept.

| exit code | meaning |
|---|---|
| 0 | the command succeeded |
| 1 | bad input: an unreadable or garbled file, an unknown cell or group, a bad factor or a refused merge, named on standard error with the file and line where there is one |
| 2 | a command-line error, such as a missing option or a factor that is not a number |

## kelt check

    kelt check LIB

The file is parsed and four counts are printed on standard output.

| line | counts |
|---|---|
| `cells N` | `cell` groups |
| `pins N` | `pin` groups |
| `timing N` | `timing` groups |
| `tables N` | groups that hold a `values` attribute |

Any construct that the grammar does not cover is an error that names the file and line, for example an unclosed group, a missing semicolon, an unterminated string, a stray character, an empty file or a comment inside a statement.

The library's `normalized_driver_waveform` is read as `kelt char` reads it, and a garbled one is an error with the line of the attribute at fault. Check refuses a second table, a named table, a template that is missing or does not index `input_net_transition` and then `normalized_voltage`, more than one slew, voltages that do not rise from 0 to 1, a count of times other than the count of voltages, and times that do not rise. The table counts under `tables`. A library without the table passes, and its inputs are straight ramps.

## kelt subset

    kelt subset sg13g2_stdcell_typ_1p20V_25C.lib --cells sg13g2_a221oi_1,sg13g2_mux2_2,sg13g2_xnor2_1,sg13g2_nand3b_1,sg13g2_buf_8,sg13g2_ebufn_2 -o six.lib

| option | meaning |
|---|---|
| `LIB` | Liberty file to read |
| `--cells LIST` | cells to keep, separated by commas |
| `-o, --output FILE` | Liberty file to write |

The output holds every library-level attribute, group and comment of the source (units, thresholds, operating conditions, wire loads, templates, the driver waveform and `define` statements), unchanged and in file order, and the named cells as read. Cells keep the order of the source, not of the list. A name that is not a cell of the library is an error that names every such cell.

## kelt scale

    kelt scale six.lib --group cell_rise --factor 1.10 -o slow.lib

| option | meaning |
|---|---|
| `LIB` | Liberty file to read |
| `--group NAME` | group name, for example `cell_rise` or `rise_transition` |
| `--factor F` | positive factor |
| `-o, --output FILE` | Liberty file to write |

Every `values` attribute inside every group named NAME, at any depth, is multiplied by F. `index_1`, `index_2`, the templates and every other attribute keep their text. A group named `timing` therefore scales all delay, transition and constraint tables of its arcs, and a group named `cell` scales every table of the cells, power tables included.

The `normalized_driver_waveform` is scaled only when NAME is `normalized_driver_waveform`. Its times shape the input edge rather than give a delay, so a group named `library` scales every table but the waveform, which keeps its text.

Each number of a scaled table is replaced where it stands, so quotes, separators and line breaks of the row are kept. The product is written with 15 significant digits and trailing zeros dropped (0.0392374 times 1.1 is written 0.04316114). Any decimal of up to 15 digits comes back exactly from 15 digits, so a factor of 1.0 gives the same value for every entry. A source number with more than 15 significant digits is written with 17, which reproduce any double. Small and large numbers are written in exponent form, as in `1.5e-05`.

A group name that occurs nowhere, a factor that is zero, negative or not finite, and a table entry that is not a number are errors. The last names the file and the line of its `values` attribute. Standard error gives the count of entries, tables and groups scaled.

## kelt merge

    kelt merge six.lib two.lib -o eight.lib

| option | meaning |
|---|---|
| `FIRST` | Liberty file whose name and header are kept |
| `SECOND` | Liberty file whose cells are added |
| `-o, --output FILE` | Liberty file to write |

The output is the first library with the cells of the second added after its last cell. Library-level groups of the second that the first lacks, such as a template of another size, are added before the first cell, and so are attributes that the first lacks. The second file's library-level comments are not carried over.

Some attributes must agree, because a table of the second library would mean something else under the first header. Merge refuses, writes nothing and names the attribute with both values and lines when any of them differs, or is present in one library and absent from the other.

| compared | how |
|---|---|
| `time_unit`, `voltage_unit`, `current_unit`, `pulling_resistance_unit`, `leakage_power_unit` | by size, so `"1ns"` equals `1ns` and differs from `"1ps"` |
| `capacitive_load_unit` | by size, so `(1, pf)` equals `(1000, ff)` |
| every attribute whose name holds `_threshold_pct_`, `slew_derate_from_library`, every `nom_` attribute, `default_operating_conditions`, `delay_model` | by value |
| `operating_conditions` groups | each by name, and its content by value |
| library-level groups present in both, other than the templates of the next row | by name, and content by value |
| `normalized_driver_waveform` | by slew, voltages and times, in seconds, where a library without the table counts as a straight ramp (below) |
| `lu_table_template`, `power_lut_template`, `output_current_template` and `ocv_table_template` groups present in both | by kind and name, and content by value, renamed where they differ (below) |
| cells present in both | by name, and content by value, and each table's axes as read through its template (below) |

Numbers are compared by value, so 1.2 equals 1.20 and 1.2e0, and a quoted list such as `"0.5, 1"` equals `"0.50, 1.0"`. Text is compared without its quotes and surrounding white space. Comments take no part. A content comparison reports the first statement that differs, with its line in each file.

A cell or group that is equal in both libraries is written once, from the first, and standard error names each such cell. Any other header attribute that differs, such as `date` or `default_max_transition`, keeps the first library's value, and standard error prints a note that gives both.

### Templates of one name

Two libraries written by separate `kelt char` runs can hold a template of one name with other indices, because kelt names a template by its size. A template of the second library whose name the first holds with other content is therefore renamed rather than refused. It takes the first of `NAME_2`, `NAME_3` and so on that no template of either library holds, and every table of the second library that names it is renamed with it. OpenSTA keeps the four template kinds apart, and a table names a template of the kind that follows from its group name.

| table groups | template kind |
|---|---|
| `rise_power`, `fall_power`, `power` | `power_lut_template` |
| `vector` | `output_current_template` |
| `ocv_derate_factors` | `ocv_table_template` |
| every other group that holds `values` | `lu_table_template` |

Standard error gives a note for each rename with both templates' lines, the first statement that differs and the count of tables renamed. A renamed template that no written table names is left out, and its note says so. A template of one name and equal content is written once, and templates of equal content under other names are written as they are.

A cell or other library-level group that both libraries hold is compared as text, and then each of its tables that names a renamed template is read through both templates. Where an axis reads another variable or index, because the table lacks its own index, the group differs and the merge is refused with the table's line and both templates' lines. Where every such table carries its own indices, the group is written once from the first library. `kelt char` writes every table with its own `index_1` and `index_2`, so a cell that two of its runs wrote alike merges once.

### Driver waveform

Every deck of `kelt char` drives its inputs with the library's `normalized_driver_waveform`, scaled to the slew it needs, and with a straight ramp where the library has none. A cell of the second library would be read under another edge if the merge wrote it below the first library's waveform, so the waveforms are compared as the thresholds are.

Each library's table is read through its own template and time unit, and the slew, the voltages and the times are compared in seconds to within a relative 1e-12. Two equal waveforms merge, and the output holds the first library's template and table once. The second library's table is left out, and so is its template where no other table names it, even when its name or text differs from the first library's. Such a template is neither renamed nor written.

A library with the table and one without are refused in either order, as are two tables that differ. The message names both files with the line of each table and gives the first difference, or says which file has no `normalized_driver_waveform`, so that its edges are straight ramps.

| difference | given as |
|---|---|
| slew | both slews in seconds |
| count of voltages | both counts |
| a voltage | both voltages and the point, counted from 1 |
| a time | the voltage and both times in seconds |

A garbled table in either library is refused with its file and line, as `kelt check` reports it. Merge refuses libraries whose time units differ, so a table in ps never merges with an equal one in ns, although the two read alike.
