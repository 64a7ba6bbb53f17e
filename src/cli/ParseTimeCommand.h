#pragma once
/// @file ParseTimeCommand.h
/// @brief `wulk parse-time <lib> | --kit-file <path in kit> --run DIR`: wall time to read one Liberty file with Wulk, OpenSTA and Yosys.

#include <string>
#include <vector>

/// @brief Reads the file with Wulk in-process, with `sta` (tcl/sta/parse_time.tcl) and with
/// `yosys -p 'read_liberty -lib FILE'`; prints one table (tool, seconds, verdict, note), writes it to
/// DIR/parse_time.txt beside the logs of sta and yosys (DIR is --run, required), and returns 0 when
/// all three pass, 1 when any fails or is missing.
int cmdParseTime(const std::vector<std::string> &args);
