#!/bin/sh
# Stands in for the venv's python in a copy of the Makefile: it logs each call, and its
# tables command moves the stamp only where the file tables_built asks it to.
echo "$*" >> calls.log
case "$*" in
    "-m codtank tables "*)
        stamp=$(echo "$*" | sed -n 's/.*--stamp \([^ ]*\).*/\1/p')
        if [ -f tables_built ] || [ ! -f "$stamp" ]; then
            mkdir -p "$(dirname "$stamp")" && touch "$stamp"
        fi
        rm -f tables_built
        ;;
    "-m codtank design "*)
        output=$(echo "$*" | sed -n 's/.*--output \([^ ]*\).*/\1/p')
        mkdir -p "$(dirname "$output")" && echo "{}" > "$output"
        ;;
esac
