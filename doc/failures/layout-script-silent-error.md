# Layout target: a script error passed as a build

Magic exits with status 0 when its Tcl script stops on an error. So a layout script that failed partway (a track read before it was assigned) left `make layout` green with one GDS missing, and signoff then reported only a missing file. The layout target now fails when magic.log holds an error line or when any of the three GDS files is missing or empty.

The same run showed that a channel side holding only quiet nets lost those nets. The quiet nets were taken out of the list and were put back only when other nets remained. The procedure now keeps them in every case.
