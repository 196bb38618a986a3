# ==============================================================================
# open_rows.awk  missed rows of a signoff sim log against signoff/pending
# ==============================================================================
# awk -f tools/open_rows.awk signoff/pending LOG: exits 1 unless the log has
# rows and each is met, or missed and held open as pufstacklna:spec:ROW.

FNR == NR { open[$1] = 1; next }
/^row / {
    rows++
    name = $2; sub(/,$/, "", name)
    state = $3; sub(/:$/, "", state)
    if (state == "met") next
    if (state == "missed" && (("pufstacklna:spec:" name) in open)) {
        print "open: " name
        next
    }
    bad++
    print "neither met nor open: " $0
}
END { if (rows == 0 || bad > 0) exit 1 }
