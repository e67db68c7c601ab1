// Closed-loop bench of the Umari read logic around the model's pass tables

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <memory>
#include <queue>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vumari_logic.h"
#include "verilated.h"

namespace {

constexpr int LINES = 8;
constexpr int CODES = 32;
constexpr int FINE_CODES = 8;
constexpr int GATE_CYCLES = 16;
constexpr int BOOST_CODES = 4;
constexpr int64_t CLK_PS = 500;
constexpr int64_t UI_PS = 125;
constexpr int READ_LATENCY = 10;
constexpr int PREAMBLE_BITS = 8;
constexpr int BLANKED_EDGES = 4;
constexpr int POSTAMBLE_BITS = 4;
constexpr int TRAINING_LIMIT_CYCLES = 10000;
constexpr int WAIT_LIMIT_CYCLES = 40000;

// vtrip settles this long after a tcode change: the worst step of the trip_bias settling bench
// at ss, wire_scale 1 and 2, rounded up. A burst whose gate opens sooner is judged at the code
// before the change.
constexpr int64_t TRIP_SETTLE_PS = 4800;

// The demux's q at power-up, chosen unlike the preamble so that a check on the stale entry shows
constexpr uint32_t POWER_UP_Q = 0x11111111;

enum Register {
    CONTROL = 0, STATUS = 1, FLAGS = 2, CODES_IN_USE = 3, DESKEW_LOW = 4, DESKEW_HIGH = 5,
    OVERRIDE_CODES = 6, LIMITS = 9, SETTINGS = 10, TRAINING_CYCLES = 11, TRIP_FIRST = 12, ERRORS = 16
};

enum Cause { NO_STROBE = 1 << 11, STEP_TIMEOUT = 1 << 12, WINDOW = 1 << 13, OVERFLOW = 1 << 14 };
enum Step { IDLE = 0, GATE = 1, STROBE = 2, TRIP = 3, DESKEW = 4, TRIP_AGAIN = 5, DRAIN = 6, BOOST = 7, STARTING = 8 };

const char* step_name(int step) {
    static const char* names[] = {"idle", "gate", "strobe", "trip", "deskew", "trip_again", "drain", "boost",
                                  "starting"};
    return step >= 0 && step <= STARTING ? names[step] : "unknown";
}

std::vector<int> prbs7(int count) {
    std::vector<int> bits;
    int state = 0x7f;
    for (int index = 0; index < count; index++) {
        int bit = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | bit) & 0x7f;
        bits.push_back(bit);
    }
    return bits;
}

// Model tables

// Bursts by the table that judges them: the training steps' PRBS7, the gate pattern, the
// directed burst and the host's PRBS7 reads
enum Kind { TRAINING = 0, PATTERN = 1, DIRECTED = 2, HOST = 3 };
constexpr int KINDS = 4;
const char* const PASS_TABLES[KINDS] = {"pass", "pattern", "directed", "host"};
const char* const TRIM_TABLES[KINDS] = {"trim", "pattern_trim", "directed_trim", "host_trim"};

struct CodeTables {
    std::array<std::vector<uint32_t>, KINDS> pass, trim;
    int centred_trim = -1;
};

// The tables of every boost code, each from its own folder, with the data bits of each burst.
// gate.hex must be the same at every code, because the equaliser acts on DQ alone.
struct Tables {
    std::array<CodeTables, BOOST_CODES> boost;
    std::array<std::array<std::vector<int>, 2>, KINDS> bits;  // even lines, odd lines
    std::vector<uint32_t> gate;
    std::vector<double> gate_fine_ps;

    // gate_in launched on clk cycle setting / 8 to the gate at the victim's tap, from time zero
    double setting_ps(int64_t cycle, int fine) const { return cycle * CLK_PS + gate_fine_ps[fine]; }
    double setting_ps(int setting) const { return setting_ps(setting / FINE_CODES, setting % FINE_CODES); }
};

std::vector<uint32_t> read_table(const std::string& path, size_t count, std::vector<std::string>* comments) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot open " + path);
    std::vector<uint32_t> words;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        number++;
        line.erase(0, line.find_first_not_of(" \t\r"));
        line.erase(line.find_last_not_of(" \t\r") + 1);
        if (line.empty()) continue;
        if (line.rfind("//", 0) == 0) {
            if (comments) comments->push_back(line);
            continue;
        }
        size_t used = 0;
        unsigned long value = 0;
        try {
            value = std::stoul(line, &used, 16);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != line.size())
            throw std::runtime_error(path + ":" + std::to_string(number) + ": not a hexadecimal word");
        words.push_back(static_cast<uint32_t>(value));
    }
    if (words.size() != count)
        throw std::runtime_error(path + ": " + std::to_string(words.size()) + " words, expected " +
                                 std::to_string(count));
    return words;
}

// Trim code of a pass table's "// trim N" line, -1 without one
int table_trim(const std::vector<std::string>& comments) {
    int trim = -1;
    for (const std::string& line : comments)
        if (line.rfind("// trim ", 0) == 0) trim = std::stoi(line.substr(8));
    return trim;
}

// The data bits of a "// data 0101..." line, or with key "data_even" those of the even lines
// where they differ; empty without one
std::vector<int> table_bits(const std::vector<std::string>& comments, const std::string& path,
                            const std::string& name = "data") {
    const std::string key = "// " + name + " ";
    std::vector<int> bits;
    for (const std::string& line : comments) {
        if (line.rfind(key, 0) != 0) continue;
        if (!bits.empty()) throw std::runtime_error(path + ": two '" + key + "' lines");
        for (char bit : line.substr(key.size())) {
            if (bit != '0' && bit != '1') throw std::runtime_error(path + ": garbled data line");
            bits.push_back(bit - '0');
        }
    }
    return bits;
}

void load_code(Tables& tables, int boost, const std::string& folder) {
    CodeTables& code = tables.boost[boost];
    std::vector<std::string> comments;
    for (int kind = 0; kind < KINDS; kind++) {
        std::string path = folder + "/" + PASS_TABLES[kind] + ".hex";
        comments.clear();
        code.pass[kind] = read_table(path, LINES * 2 * CODES, &comments);
        // The trim shift below moves a table by its own trim table's centres from the trim at
        // which the table was written, so every table of the code must share that trim
        int trim = table_trim(comments);
        if (kind == TRAINING) code.centred_trim = trim;
        if (trim < 0 || trim >= CODES) throw std::runtime_error(path + ": no '// trim N' line");
        if (trim != code.centred_trim) throw std::runtime_error(path + ": its '// trim N' line differs from pass.hex");
        std::array<std::vector<int>, 2> bits;
        bits[1] = table_bits(comments, path);
        bits[0] = table_bits(comments, path, "data_even");
        if (bits[0].empty()) bits[0] = bits[1];
        if (bits[1].empty() || bits[1].size() % 4 || bits[0].size() != bits[1].size())
            throw std::runtime_error(path + ": no '// data' line of whole nibbles");
        if (kind == HOST && bits[0] != bits[1]) throw std::runtime_error(path + ": host reads carry one burst on every line");
        if (boost > 0 && bits != tables.bits[kind])
            throw std::runtime_error(path + ": its data differs from boost code 0's");
        tables.bits[kind] = bits;
        code.trim[kind] = read_table(folder + "/" + TRIM_TABLES[kind] + ".hex", LINES * CODES, nullptr);
    }

    comments.clear();
    std::vector<uint32_t> gate = read_table(folder + "/gate.hex", GATE_CYCLES * FINE_CODES, &comments);
    std::vector<double> fine_ps;
    const std::string key = "// gate_fine_ps ";
    for (const std::string& line : comments) {
        if (line.rfind(key, 0) != 0) continue;
        std::stringstream stream(line.substr(key.size()));
        double delay;
        while (stream >> delay) fine_ps.push_back(delay);
        if (!stream.eof()) throw std::runtime_error(folder + "/gate.hex: garbled gate_fine_ps line");
    }
    if (fine_ps.size() != FINE_CODES)
        throw std::runtime_error(folder + "/gate.hex: no '// gate_fine_ps' line of eight delays");
    if (boost > 0 && (gate != tables.gate || fine_ps != tables.gate_fine_ps))
        throw std::runtime_error(folder + "/gate.hex: differs from boost code 0's");
    tables.gate = gate;
    tables.gate_fine_ps = fine_ps;
}

Tables load_tables(const std::string& folder) {
    Tables tables;
    for (int boost = 0; boost < BOOST_CODES; boost++)
        load_code(tables, boost, folder + "/boost" + std::to_string(boost));
    return tables;
}

struct Codes {
    int tcode = 0, trim = 0, fine = 0, boost = 0;
    std::array<int, LINES> deskew{};
    bool operator==(const Codes& other) const {
        return tcode == other.tcode && trim == other.trim && fine == other.fine && boost == other.boost &&
               deskew == other.deskew;
    }
};

// Window centre (half codes) and width of one parity at a trim, from a burst's trim table
int trim_centre(const CodeTables& code, int line, int parity, int trim, Kind kind = TRAINING) {
    uint32_t word = code.trim[kind][line * CODES + trim];
    return parity == 0 ? (word >> 24) & 0xff : (word >> 8) & 0xff;
}

int trim_width(const CodeTables& code, int line, int parity, int trim, Kind kind = TRAINING) {
    uint32_t word = code.trim[kind][line * CODES + trim];
    return parity == 0 ? (word >> 16) & 0xff : word & 0xff;
}

// A parity of one line is read correctly at these codes, in the tables of the boost code in
// use and of the burst's kind. The trim moves that parity's window in deskew code by the change
// of its centre from the model's centred trim (the kind's own trim table), so the deskew index
// into the table is shifted by the same amount, rounded half away from zero. An index shifted
// past either end takes the end code, because the table stops there and a window that reaches
// an end usually runs on past it. An empty window at the current trim fails the parity.
bool parity_passes(const Tables& tables, int line, int parity, const Codes& codes, Kind kind = TRAINING) {
    const CodeTables& code = tables.boost[codes.boost];
    int trim = codes.trim, centred = code.centred_trim;
    int shift = 0;
    if (trim_width(code, line, parity, trim, kind) == 0) return false;
    if (trim_width(code, line, parity, centred, kind) != 0) {
        int change = trim_centre(code, line, parity, trim, kind) - trim_centre(code, line, parity, centred, kind);
        shift = change >= 0 ? (change + 1) / 2 : -((1 - change) / 2);
    }
    int index = std::clamp(codes.deskew[line] - shift, 0, CODES - 1);
    return (code.pass[kind][line * 64 + parity * 32 + index] >> codes.tcode) & 1;
}

// Late edge of the gate window (ps from time zero, at the victim's tap): midway between the
// latest valid setting and the next later one, in the corner's own fine delays. -1 when no
// setting is valid.
double late_edge_ps(const Tables& tables) {
    double latest = -1;
    for (int setting = 0; setting < GATE_CYCLES * FINE_CODES; setting++)
        if (tables.gate[setting]) latest = std::max(latest, tables.setting_ps(setting));
    if (latest < 0) return -1;
    double after = latest + UI_PS;
    for (int setting = 0; setting < GATE_CYCLES * FINE_CODES; setting++)
        if (tables.setting_ps(setting) > latest) after = std::min(after, tables.setting_ps(setting));
    return (latest + after) / 2;
}

// Bench DRAM, channel and analog lane, deterministic.
// A request at clk cycle c puts the burst's time zero at c + READ_LATENCY, and a gate_in that
// rises k cycles later with fine code f is valid when gate.hex[8k + f] is set. gate_delay then
// blanks the first two strobe cycles, so the demux takes one bit per strobe edge from the fifth
// toggling-preamble edge on, over the data and the toggling postamble (DQ high outside the
// data). rclk writes on every fourth of those edges from the second one while the gate is open,
// until a clk cycle after gate_in falls. Its first write comes before the demux has a nibble,
// so it writes the demux's q from the burst before (POWER_UP_Q after power-up), which is that
// burst's last data nibble. The preamble nibble follows and the data starts at entry 2.
// Gate times come from the fine delays in gate.hex. An invalid gate before the window's late
// edge meets one chatter pulse, which ends the blanking a strobe cycle early, so two more
// preamble edges (reading high) reach the demux. One after it blanks one more strobe cycle, and
// one more for every further 2 UI. With no valid setting at all, rclk never toggles.
// A parity that fails its table at the burst's codes reads each of its data bits as the bit
// before it, as a change read late does. Every burst carries the bits of its table's data line
// on every DQ line: pass.hex for the training steps' PRBS7, pattern.hex for the gate pattern,
// directed.hex for the directed burst, and host.hex, whose start every other PRBS7 burst is.
class Lane {
public:
    struct Options {
        bool no_window = false;     // every gate setting invalid
        bool lost_first = false;    // the first edge after the blanking never reaches the demux
        int shorted_line = -1;      // DQ line held low
        int phase_ps = 40;          // rclk offset after its strobe edge
        bool boost_blind = false;   // every directed burst of the boost step read wrong
    };

    struct Row {
        int64_t cycle;
        int step;
        Codes codes;
        int gate_cycle;
        int errors;
    };

    Lane(const Tables& tables, Options options) : tables_(tables), options_(options) {
        late_edge_ps_ = options.no_window ? -1 : late_edge_ps(tables);
    }

    std::vector<std::string> faults;
    std::vector<Row> rows;
    int step_now = 0;
    // The DRAM's read-training mode, which the controller sets around training: its PRBS7
    // reads then carry the training bursts of pass.hex
    bool training = false;

    struct Event {
        int64_t time_ps;
        int order;
        int kind;  // 0 set q, 1 rclk rise, 2 rclk fall
        uint32_t q;
        int burst;
        bool operator>(const Event& other) const {
            return time_ps != other.time_ps ? time_ps > other.time_ps : order > other.order;
        }
    };

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events;

    void set_shorted_line(int line) { options_.shorted_line = line; }

    // After every rising clk edge
    void observe(int64_t cycle, Vumari_logic& top) {
        if (top.read_request) {
            Burst burst;
            burst.time_zero = cycle + READ_LATENCY;
            burst.nibbles = top.read_nibbles;
            burst.kind = top.read_pattern ? PATTERN : top.read_directed ? DIRECTED : training ? TRAINING : HOST;
            if (top.read_pattern && top.read_directed)
                fault("a burst asked for the gate pattern and the directed burst");
            if (burst.kind == HOST) {
                // A host read is PRBS7 from all ones on every line, judged on the lane's own
                // burst, of which it is the start
                std::vector<int> bits = prbs7(4 * burst.nibbles);
                const std::vector<int>& host = tables_.bits[HOST][1];
                if (bits.size() > host.size() || !std::equal(bits.begin(), bits.end(), host.begin()))
                    fault("a host read of " + std::to_string(burst.nibbles) + " nibbles is in no table");
                burst.data = {bits, bits};
            } else {
                burst.data = tables_.bits[burst.kind];
                if (4 * burst.nibbles != static_cast<int>(burst.data[1].size()))
                    fault(std::string("a burst of ") + PASS_TABLES[burst.kind] + ".hex asked for " +
                          std::to_string(burst.nibbles) + " nibbles");
            }
            bursts_.push_back(burst);
        }

        Codes codes = read_codes(top);
        if (codes.tcode != tcode_now_) {
            tcode_before_ = tcode_now_;
            tcode_now_ = codes.tcode;
            tcode_changed_ps_ = cycle * CLK_PS;
        }
        bool gate = top.gate_in;
        if (gate && !gate_) open_gate(cycle, codes);
        if (!gate && gate_) {
            fall_ps_ = cycle * CLK_PS;
            if (open_ >= 0) bursts_[open_].fall_cycle = cycle;
        }
        if (gate && open_ >= 0 && !(codes == bursts_[open_].codes))
            fault("codes changed while the gate of a burst was open");
        gate_ = gate;

        for (size_t index = finished_; index < bursts_.size(); index++) {
            Burst& burst = bursts_[index];
            if (!burst.gated || burst.fall_cycle < 0 || cycle * CLK_PS < burst.fall_cycle * CLK_PS + CLK_PS)
                break;
            finish(burst);
            finished_ = index + 1;
        }
    }

    bool gate_open_at(int64_t time_ps) const {
        if (gate_) return true;
        return fall_ps_ >= 0 && time_ps < fall_ps_ + CLK_PS;
    }

    void delivered(int burst, uint32_t q) { bursts_[burst].written.push_back(q); }

    Codes last_codes() const {
        for (size_t index = bursts_.size(); index > 0; index--)
            if (bursts_[index - 1].gated) return bursts_[index - 1].codes;
        return Codes{};
    }

    size_t ungated() const {
        size_t count = 0;
        for (const Burst& burst : bursts_) count += !burst.gated;
        return count;
    }

private:
    struct Burst {
        int64_t time_zero = 0;
        Kind kind = TRAINING;
        int nibbles = 0;
        std::array<std::vector<int>, 2> data;  // even lines, odd lines
        bool gated = false;
        int64_t gate_cycle = -1;
        int64_t fall_cycle = -1;
        int gate_setting = 0;
        Codes codes;
        std::vector<uint32_t> ideal;
        std::vector<uint32_t> written;
    };

    const Tables& tables_;
    Options options_;
    std::vector<Burst> bursts_;
    size_t finished_ = 0;
    double late_edge_ps_ = -1;
    bool gate_ = false;
    int open_ = -1;
    int64_t fall_ps_ = -1;
    int order_ = 0;
    uint32_t demux_q_ = POWER_UP_Q;
    int tcode_now_ = 16;
    int tcode_before_ = 16;
    int64_t tcode_changed_ps_ = -TRIP_SETTLE_PS;

    void fault(const std::string& text) {
        if (std::find(faults.begin(), faults.end(), text) == faults.end()) faults.push_back(text);
    }

    static Codes read_codes(Vumari_logic& top) {
        Codes codes;
        codes.tcode = top.tcode;
        codes.trim = top.trim;
        codes.fine = top.gate_fine;
        codes.boost = top.boost;
        uint64_t deskew = top.deskew;
        for (int line = 0; line < LINES; line++) codes.deskew[line] = (deskew >> (5 * line)) & 31;
        return codes;
    }

    void open_gate(int64_t cycle, const Codes& codes) {
        int index = -1;
        for (size_t candidate = 0; candidate < bursts_.size(); candidate++)
            if (!bursts_[candidate].gated) {
                index = static_cast<int>(candidate);
                break;
            }
        if (index < 0) {
            fault("gate_in rose with no read request outstanding");
            open_ = -1;
            return;
        }
        open_ = index;
        Burst& burst = bursts_[index];
        burst.gated = true;
        burst.gate_cycle = cycle;
        burst.codes = codes;
        int64_t k = cycle - burst.time_zero;
        burst.gate_setting = static_cast<int>(k * FINE_CODES + codes.fine);
        Codes judged = codes;
        if (cycle * CLK_PS - tcode_changed_ps_ < TRIP_SETTLE_PS) judged.tcode = tcode_before_;
        bool blind = options_.boost_blind && burst.kind == DIRECTED && step_now == BOOST;
        schedule(index, k, judged, blind);
    }

    void schedule(int index, int64_t k, const Codes& codes, bool blind) {
        Burst& burst = bursts_[index];
        int data_bits = 4 * burst.nibbles;
        int total = PREAMBLE_BITS + data_bits + POSTAMBLE_BITS;

        std::array<std::vector<int>, 2> data = burst.data;
        for (std::vector<int>& bits : data) bits.resize(data_bits, 1);

        std::vector<std::array<int, LINES>> ideal(total), read(total);
        for (int edge = 0; edge < total; edge++) {
            bool inside = edge >= PREAMBLE_BITS && edge < PREAMBLE_BITS + data_bits;
            for (int line = 0; line < LINES; line++) ideal[edge][line] = inside ? data[line % 2][edge - PREAMBLE_BITS] : 1;
        }
        for (int line = 0; line < LINES; line++) {
            bool ok[2] = {!blind && parity_passes(tables_, line, 0, codes, burst.kind),
                          !blind && parity_passes(tables_, line, 1, codes, burst.kind)};
            for (int edge = 0; edge < total; edge++) {
                int bit = edge - PREAMBLE_BITS;
                int level = ideal[edge][line];
                if (bit >= 0 && bit < data_bits && !ok[bit & 1]) level = ideal[edge - 1][line];
                if (line == options_.shorted_line) level = 0;
                read[edge][line] = level;
            }
        }

        burst.ideal.push_back(demux_q_);
        for (int nibble = 0; BLANKED_EDGES + 4 * nibble + 4 <= PREAMBLE_BITS + data_bits; nibble++)
            burst.ideal.push_back(pack(ideal, BLANKED_EDGES + 4 * nibble));

        if (late_edge_ps_ < 0) return;

        int setting = static_cast<int>(k * FINE_CODES + codes.fine);
        bool valid = k >= 0 && k < GATE_CYCLES && tables_.gate[setting];
        double at_ps = tables_.setting_ps(k, codes.fine);
        int start = BLANKED_EDGES;
        if (!valid && at_ps < late_edge_ps_)
            start -= 2;
        else if (!valid)
            start += 2 * (1 + static_cast<int>((at_ps - late_edge_ps_) / (2 * UI_PS)));

        // The first toggling edge reaches sl half a UI after the window's late edge
        int64_t first_edge_ps = burst.time_zero * CLK_PS + std::llround(late_edge_ps_) + UI_PS / 2;
        struct Edge {
            int64_t time_ps;
            std::array<int, LINES> bits;
        };
        std::vector<Edge> edges;
        for (int edge = start; edge < total; edge++) {
            if (edge == start && options_.lost_first) continue;
            edges.push_back({first_edge_ps + edge * UI_PS, read[edge]});
        }

        std::vector<std::array<int, LINES>> bits;
        for (const Edge& edge : edges) bits.push_back(edge.bits);
        // q takes a nibble on the first edge of the next one, so the postamble's own nibble
        // never reaches it and the last data nibble stays there for the next burst
        uint32_t stale = demux_q_;
        int shown = (static_cast<int>(bits.size()) - 1) / 4;
        if (shown > 0) demux_q_ = pack(bits, 4 * (shown - 1));
        for (int entry = 0; 4 * entry + 1 < static_cast<int>(edges.size()); entry++) {
            int64_t write_ps = edges[4 * entry + 1].time_ps + options_.phase_ps;
            uint32_t q = entry == 0 ? stale : pack(bits, 4 * (entry - 1));
            if (write_ps <= burst.gate_cycle * CLK_PS) {
                fault("bench lane model put an rclk write before its gate opened");
                continue;
            }
            events.push({write_ps - 200, order_++, 0, q, index});
            events.push({write_ps, order_++, 1, q, index});
            events.push({write_ps + 250, order_++, 2, 0, index});
        }
    }

    static uint32_t pack(const std::vector<std::array<int, LINES>>& bits, int start) {
        uint32_t q = 0;
        for (int line = 0; line < LINES; line++)
            for (int ui = 0; ui < 4; ui++)
                if (bits[start + ui][line]) q |= 1u << (4 * line + ui);
        return q;
    }

    void finish(Burst& burst) {
        int errors = 0;
        size_t count = std::max(burst.ideal.size(), burst.written.size());
        for (size_t nibble = 0; nibble < count; nibble++) {
            if (nibble >= burst.ideal.size() || nibble >= burst.written.size()) {
                errors += 32;
                continue;
            }
            errors += __builtin_popcount(burst.ideal[nibble] ^ burst.written[nibble]);
        }
        rows.push_back({burst.gate_cycle, step_now, burst.codes,
                        static_cast<int>(burst.gate_cycle - burst.time_zero), errors});
    }
};

// Simulation of the logic with the lane around it

class Bench {
public:
    Bench(const Tables& tables, Lane::Options options)
        : lane(tables, options),
          context_(std::make_unique<VerilatedContext>()),
          top_(std::make_unique<Vumari_logic>(context_.get())) {
        top_->clk = 0;
        top_->rclk = 0;
        top_->rst_n = 0;
        top_->q = POWER_UP_Q;
        top_->reg_address = STATUS;
        top_->reg_write = 0;
        top_->reg_write_data = 0;
        top_->eval();
        for (int count = 0; count < 4; count++) cycle();
        top_->rst_n = 1;
        for (int count = 0; count < 4; count++) cycle();
    }

    ~Bench() { top_->final(); }

    Lane lane;
    std::vector<uint64_t> words;
    std::vector<int64_t> word_cycles;
    int64_t cycles = 0;

    Vumari_logic& top() { return *top_; }

    void cycle() {
        int64_t start = cycles * CLK_PS;
        top_->clk = 1;
        top_->eval();
        if (top_->word_valid) {
            words.push_back(top_->word);
            word_cycles.push_back(cycles);
        }
        lane.observe(cycles, *top_);
        run_events(start + CLK_PS / 2);
        top_->clk = 0;
        top_->eval();
        run_events(start + CLK_PS);
        cycles++;
    }

    void write(int address, uint32_t data) {
        top_->reg_address = address;
        top_->reg_write_data = data;
        top_->reg_write = 1;
        cycle();
        top_->reg_write = 0;
        top_->reg_address = STATUS;
    }

    // CONTROL holds the override level beside its pulse bits, so every write carries it
    bool override = false;

    void control(uint32_t pulses, int nibbles) {
        write(CONTROL, (static_cast<uint32_t>(nibbles) << 8) | (override ? 8u : 0u) | pulses);
    }

    uint32_t read(int address) {
        top_->reg_address = address;
        cycle();
        uint32_t value = top_->reg_read_data;
        top_->reg_address = STATUS;
        return value;
    }

    // Each step that training entered and the cycle it entered it, from STATUS
    std::vector<std::pair<int, int64_t>> steps;

    // Runs until training ends; false if it never does
    bool train(int nibbles = 32) {
        lane.training = true;
        control(1, nibbles);
        for (int count = 0; count < WAIT_LIMIT_CYCLES; count++) {
            cycle();
            lane.step_now = (top_->reg_read_data >> 4) & 15;
            if (steps.empty() || steps.back().first != lane.step_now) steps.push_back({lane.step_now, cycles});
            if (top_->training_done) {
                lane.training = false;
                return true;
            }
        }
        lane.training = false;
        return false;
    }

    void host_reads(const std::vector<int>& nibbles) {
        for (int count : nibbles) control(2, count);
        settle();
    }

    void settle() {
        size_t last = words.size();
        int quiet = 0;
        for (int count = 0; count < WAIT_LIMIT_CYCLES && quiet < 200; count++) {
            cycle();
            quiet = words.size() == last && lane.ungated() == 0 ? quiet + 1 : 0;
            last = words.size();
        }
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vumari_logic> top_;

    void run_events(int64_t before) {
        while (!lane.events.empty() && lane.events.top().time_ps < before) {
            Lane::Event event = lane.events.top();
            lane.events.pop();
            if (event.kind == 0) {
                top_->q = event.q;
            } else if (event.kind == 1) {
                if (!lane.gate_open_at(event.time_ps)) continue;
                top_->rclk = 1;
                lane.delivered(event.burst, event.q);
            } else {
                top_->rclk = 0;
            }
            top_->eval();
        }
    }
};

// Trained state read back over the register bus

struct Trained {
    bool ended = false, failed = false;
    int flags = 0, cycles = 0;
    Codes codes;
    int gate_cycle = 0;
    int tcode_first = 0;
    int minimum_width = 0;
};

Trained read_trained(Bench& bench, bool ended) {
    Trained trained;
    trained.ended = ended;
    uint32_t status = bench.read(STATUS);
    trained.failed = (status >> 2) & 1;
    trained.flags = bench.read(FLAGS) & 0xffff;
    trained.cycles = bench.read(TRAINING_CYCLES) & 0xffff;
    uint32_t codes = bench.read(CODES_IN_USE);
    trained.codes.tcode = codes & 31;
    trained.codes.trim = (codes >> 8) & 31;
    trained.codes.fine = (codes >> 16) & 7;
    trained.gate_cycle = (codes >> 20) & 15;
    trained.codes.boost = (codes >> 24) & 3;
    trained.tcode_first = bench.read(TRIP_FIRST) & 31;
    trained.minimum_width = (bench.read(SETTINGS) >> 8) & 31;
    uint32_t low = bench.read(DESKEW_LOW), high = bench.read(DESKEW_HIGH);
    for (int line = 0; line < 4; line++) {
        trained.codes.deskew[line] = (low >> (8 * line)) & 31;
        trained.codes.deskew[line + 4] = (high >> (8 * line)) & 31;
    }
    return trained;
}

std::string join(const std::array<int, LINES>& values) {
    std::string text;
    for (int value : values) text += (text.empty() ? "" : ",") + std::to_string(value);
    return text;
}

std::string hex(int value) {
    char text[16];
    std::snprintf(text, sizeof text, "%#06x", value);
    return text;
}

// Checks of one case

struct Checks {
    int count = 0, failed = 0;
    std::vector<std::string> notes;
    void check(bool ok, const std::string& what) {
        count++;
        if (!ok) {
            failed++;
            notes.push_back("FAILED " + what);
        }
    }
};

struct Options {
    std::string name, label, tables;
    int line = -1;
    std::array<int, LINES> expect_deskew{};
    int expect_tcode = -1, expect_trim = -1, expect_boost = -1;
    bool have_deskew = false;
};

int error_count(Bench& bench, int line, int parity) {
    uint32_t word = bench.read(ERRORS + line);
    return parity == 0 ? word & 0xffff : word >> 16;
}

// Longest run of codes 0 to 31 that pass, {-1, -2} with none
std::pair<int, int> longest_run(const std::function<bool(int)>& passes) {
    int best_low = -1, best_high = -2, start = -1;
    for (int code = 0; code <= CODES; code++) {
        bool ok = code < CODES && passes(code);
        if (ok && start < 0) start = code;
        if (!ok && start >= 0) {
            if (code - 1 - start > best_high - best_low) {
                best_low = start;
                best_high = code - 1;
            }
            start = -1;
        }
    }
    return {best_low, best_high};
}

// Deskew window of a line at given codes in the bench's own lane, over one parity (0 even,
// 1 odd) or both (2)
std::pair<int, int> lane_window(const Tables& tables, int line, Codes codes, int parity = 2, Kind kind = TRAINING) {
    return longest_run([&](int code) {
        codes.deskew[line] = code;
        return (parity == 1 || parity_passes(tables, line, 0, codes, kind)) &&
               (parity == 0 || parity_passes(tables, line, 1, codes, kind));
    });
}

// Trip codes either side of its centre that the trip trainer sweeps
constexpr int TRIP_REACH = 4;

// Longest run of trip codes passing on every line at the other codes
std::pair<int, int> trip_window(const Tables& tables, Codes codes) {
    return longest_run([&](int tcode) {
        codes.tcode = tcode;
        for (int line = 0; line < LINES; line++)
            if (!parity_passes(tables, line, 0, codes) || !parity_passes(tables, line, 1, codes)) return false;
        return true;
    });
}

// The boost code that the logic drives until its boost step
constexpr int RESET_BOOST = 3;

// Even less odd window place of one line in half codes, as the strobe trainer takes it: the
// centres where no window is cut by code 0 or 31, else the edges that neither parity has cut.
// False where the line has no such edge or an empty window.
bool line_split(std::pair<int, int> even, std::pair<int, int> odd, int* split) {
    if (even.first < 0 || odd.first < 0) return false;
    bool low_cut = even.first == 0 || odd.first == 0;
    bool high_cut = even.second == CODES - 1 || odd.second == CODES - 1;
    if (low_cut && high_cut) return false;
    if (low_cut) *split = 2 * (even.second - odd.second);
    else if (high_cut) *split = 2 * (even.first - odd.first);
    else *split = even.first + even.second - odd.first - odd.second;
    return true;
}

// Window of a parity from a trim table's centre and width, {-1, -2} when empty
std::pair<int, int> trim_window(const CodeTables& code, int line, int parity, int trim) {
    int centre = trim_centre(code, line, parity, trim), width = trim_width(code, line, parity, trim);
    if (width == 0) return {-1, -2};
    return {(centre - width + 1) / 2, (centre + width - 1) / 2};
}

// Split summed over the usable lines at a trim, from trim.hex of the reset boost code, where
// the strobe trainer runs; also counts the usable lines
int centre_split(const Tables& tables, int trim, int* usable = nullptr) {
    const CodeTables& code = tables.boost[RESET_BOOST];
    int split = 0;
    for (int line = 0; line < LINES; line++) {
        int one = 0;
        if (!line_split(trim_window(code, line, 0, trim), trim_window(code, line, 1, trim), &one)) continue;
        split += one;
        if (usable) (*usable)++;
    }
    return split;
}

// The same from the bench's own lane windows at a trip code and the reset boost code; also
// counts the usable lines and those with a window cut by the code range
int lane_split(const Tables& tables, int tcode, int trim, int* usable, int* cut) {
    Codes codes;
    codes.tcode = tcode;
    codes.trim = trim;
    codes.boost = RESET_BOOST;
    int split = 0;
    for (int line = 0; line < LINES; line++) {
        auto even = lane_window(tables, line, codes, 0), odd = lane_window(tables, line, codes, 1);
        bool ends = even.first == 0 || odd.first == 0 || even.second == CODES - 1 || odd.second == CODES - 1;
        if (cut && ends) (*cut)++;
        int one = 0;
        if (!line_split(even, odd, &one)) continue;
        split += one;
        if (usable) (*usable)++;
    }
    return split;
}

// Every line has an even and an odd window at a trip code and trim, at the reset boost code
bool every_window_found(const Tables& tables, int tcode, int trim) {
    Codes codes;
    codes.tcode = tcode;
    codes.trim = trim;
    codes.boost = RESET_BOOST;
    for (int line = 0; line < LINES; line++)
        if (lane_window(tables, line, codes, 0).first < 0 || lane_window(tables, line, codes, 1).first < 0) return false;
    return true;
}

bool meets_within_a_step(const std::function<int(int)>& split, int trim) {
    int here = split(trim);
    if (here == 0) return true;
    if (trim > 0 && (split(trim - 1) > 0) != (here > 0)) return true;
    return trim < CODES - 1 && (split(trim + 1) > 0) != (here > 0);
}

void check_clean_lane(Checks& checks, Bench& bench) {
    for (const std::string& fault : bench.lane.faults) checks.check(false, "lane: " + fault);
    checks.check(bench.lane.faults.empty(), "every burst kept its codes and had its request");
}

// R2: the gate sits 2 UI before the window's late edge, the edge taken midway between the latest
// valid setting and the next later one, in the corner's own fine-code delays. The nearest
// setting may be a fine step away, so the trained one must be within a step of the best.
void check_gate_placement(Checks& checks, const Trained& trained, const Tables& tables, std::string& summary) {
    const std::vector<double>& fine_ps = tables.gate_fine_ps;
    double late = late_edge_ps(tables), step = 0;
    for (int fine = 1; fine < FINE_CODES; fine++) step = std::max(step, fine_ps[fine] - fine_ps[fine - 1]);
    double target = late - 2 * UI_PS;
    double best = 1e9;
    for (int setting = 0; setting < GATE_CYCLES * FINE_CODES; setting++)
        if (tables.gate[setting]) best = std::min(best, std::abs(tables.setting_ps(setting) - target));
    double placed = tables.setting_ps(trained.gate_cycle * FINE_CODES + trained.codes.fine);
    char text[96];
    std::snprintf(text, sizeof text, "gate %.0f ps before the late edge", late - placed);
    checks.check(std::abs(placed - target) <= best + step, std::string(text) + ", about 2 UI");
    summary += std::string(", ") + text;
}

void check_trained(Checks& checks, const Trained& trained, const Tables& tables) {
    checks.check(trained.ended, "training ended");
    checks.check(!trained.failed && trained.flags == 0, "no flag (flags " + hex(trained.flags) + ")");
    checks.check(trained.cycles > 0 && trained.cycles < TRAINING_LIMIT_CYCLES,
                 "training within " + std::to_string(TRAINING_LIMIT_CYCLES) + " cycles");
    int setting = trained.gate_cycle * FINE_CODES + trained.codes.fine;
    checks.check(tables.gate[setting] != 0, "gate setting valid in gate.hex");
}

// A host PRBS burst of 128 bits with no error on any line
void check_prbs_burst(Checks& checks, Bench& bench, std::string& summary) {
    bench.control(4, 32);
    size_t before = bench.words.size();
    bench.host_reads({32});
    std::vector<int> expected = prbs7(128);
    size_t got = bench.words.size() - before;
    checks.check(got == 16, "16 data words from the 128-bit burst (" + std::to_string(got) + ")");
    int wrong = 0;
    for (size_t word = 0; word < std::min<size_t>(got, 16); word++)
        for (int ui = 0; ui < 8; ui++)
            for (int line = 0; line < LINES; line++)
                wrong += static_cast<int>((bench.words[before + word] >> (8 * ui + line)) & 1) != expected[8 * word + ui];
    checks.check(wrong == 0, "host words equal PRBS7 (" + std::to_string(wrong) + " bits differ)");
    bool paced = true;
    for (size_t word = before + 1; word < bench.words.size(); word++)
        if (bench.word_cycles[word] - bench.word_cycles[word - 1] != 2) paced = false;
    checks.check(paced, "word_valid on every other clk through the burst");
    int counted = 0;
    for (int line = 0; line < LINES; line++) counted += error_count(bench, line, 0) + error_count(bench, line, 1);
    checks.check(counted == 0, "checkers count no error (" + std::to_string(counted) + ")");
    summary += ", PRBS burst " + std::to_string(counted) + " errors";
}

std::string codes_text(const Trained& trained) {
    return "tcode " + std::to_string(trained.codes.tcode) + " trim " + std::to_string(trained.codes.trim) +
           " deskew " + join(trained.codes.deskew) + " gate " + std::to_string(trained.gate_cycle) + "/" +
           std::to_string(trained.codes.fine) + " boost " + std::to_string(trained.codes.boost);
}

std::string us_text(int cycles) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f us", cycles * CLK_PS * 1e-6);
    return text;
}

int run_case(const Options& options) {
    Tables tables = load_tables(options.tables);
    Checks checks;
    std::string summary;
    Lane::Options lane;
    const std::string& name = options.name;
    // No PRBS7 burst passes at any codes, while the gate pattern still does
    if (name == "no_region")
        for (CodeTables& code : tables.boost)
            for (int kind : {TRAINING, HOST}) std::fill(code.pass[kind].begin(), code.pass[kind].end(), 0u);
    // No boost code opens a window: the boost step reads every directed burst wrong
    if (name == "no_boost") lane.boost_blind = true;
    if (name == "gate_never") lane.no_window = true;
    if (name == "lost_edge") lane.lost_first = true;
    if (name == "back_to_back") lane.phase_ps = 170;

    Bench bench(tables, lane);
    // The limit holds every sweep of the trip step, not the strobe trim's five
    if (name == "step_timeout") bench.write(LIMITS, (1024u << 16) | 1200u);
    bool ended = bench.train();
    Trained trained = read_trained(bench, ended);

    if (name == "normal" || name == "strobe_offset" || name == "skew30" || name == "window_31" ||
        name == "short_low" || name == "back_to_back" || name == "override" || name == "boost") {
        check_trained(checks, trained, tables);
        summary = "trained in " + std::to_string(trained.cycles) + " cycles (" + us_text(trained.cycles) +
                  "), " + codes_text(trained);
        check_gate_placement(checks, trained, tables, summary);
    }

    if (name == "normal") {
        if (options.expect_trim < 0 || options.expect_tcode < 0 || !options.have_deskew)
            throw std::runtime_error("case normal needs --tcode, --trim and --deskew");
        // The trim compares with the model's where the strobe trainer saw whole windows. Where the
        // code range cuts them the trainer lines up the edges that it sees, which is checked
        // instead: on usable lines, the split changes sign within a trim step.
        int cut_lines = 0, usable = 0;
        lane_split(tables, trained.tcode_first, trained.codes.trim, &usable, &cut_lines);
        if (cut_lines == 0) {
            checks.check(std::abs(trained.codes.trim - options.expect_trim) <= 1,
                         "trim within a code of the model's " + std::to_string(options.expect_trim));
        } else {
            auto split = [&](int trim) { return lane_split(tables, trained.tcode_first, trim, nullptr, nullptr); };
            if (usable > 0)
                checks.check(meets_within_a_step(split, trained.codes.trim),
                             "even and odd windows meet within a trim step on " + std::to_string(usable) + " usable lines");
            else
                checks.check(cut_lines == LINES && every_window_found(tables, trained.tcode_first, trained.codes.trim),
                             "every window wider than the deskew range at the trim, where the search stops");
        }
        // Where more trip codes pass than the trip trainer sweeps, the trained code only has to
        // sit its reach inside the window's ends
        auto trip = trip_window(tables, trained.codes);
        bool inside = trip.first >= 0 && trained.codes.tcode - trip.first >= TRIP_REACH &&
                      trip.second - trained.codes.tcode >= TRIP_REACH;
        checks.check(std::abs(trained.codes.tcode - options.expect_tcode) <= 1 || inside,
                     "tcode within a code of the model's centred " + std::to_string(options.expect_tcode) +
                         " or 4 codes inside the trip window " + std::to_string(trip.first) + ".." +
                         std::to_string(trip.second));

        // Deskew codes against the model's centring at the logic's own final trip code and trim,
        // where the deskew step runs the second time. A window cut by code 0 or 31 is centred on
        // its visible part instead, so it is checked there.
        int compared = 0, cut = 0;
        for (int line = 0; line < LINES; line++) {
            auto window = lane_window(tables, line, trained.codes);
            int code = trained.codes.deskew[line];
            std::string which = "deskew of line " + std::to_string(line);
            if (window.first == 0 || window.second == CODES - 1) {
                int visible_centre = (window.first + window.second + 1) / 2;
                int inside = std::min(code - window.first, window.second - code);
                checks.check(code == visible_centre && inside >= trained.minimum_width / 2,
                             which + " centred on its visible part " + std::to_string(window.first) + ".." +
                                 std::to_string(window.second));
                cut++;
            } else {
                checks.check(std::abs(code - options.expect_deskew[line]) <= 1,
                             which + " within a code of the model's " + std::to_string(options.expect_deskew[line]));
                compared++;
            }
        }
        summary += ", first trip code " + std::to_string(trained.tcode_first) + "; model tcode " +
                   std::to_string(options.expect_tcode) + " trim " + std::to_string(options.expect_trim) +
                   " deskew " + join(options.expect_deskew) + " at the logic's final trip code; " +
                   std::to_string(compared) + " lines compared, " + std::to_string(cut) + " cut by the code range";
        if (cut_lines)
            summary += "; trim not compared, " + std::to_string(cut_lines) +
                       " lines with even or odd windows cut by the code range at the first trip code";
        check_prbs_burst(checks, bench, summary);
    } else if (name == "beyond_range") {
        int expected = WINDOW | (DESKEW << 8) | (1 << options.line);
        checks.check(ended && trained.failed, "training ends failed");
        checks.check(trained.flags == expected, "flag names line " + std::to_string(options.line) +
                                                    " in the deskew step (" + hex(trained.flags) + ")");
        summary = "training failed in " + std::to_string(trained.cycles) + " cycles, flags " + hex(trained.flags) +
                  " (window, step deskew, line " + std::to_string(options.line) + ")";
    } else if (name == "window_31") {
        auto window = lane_window(tables, options.line, trained.codes);
        checks.check(window.second == CODES - 1 && window.first > 0,
                     "line window touches code 31 at the deskew step's codes (" + std::to_string(window.first) +
                         ".." + std::to_string(window.second) + ")");
        checks.check(trained.codes.deskew[options.line] == (window.first + window.second + 1) / 2 &&
                         trained.codes.deskew[options.line] - window.first >= trained.minimum_width / 2,
                     "cut line centred on its visible part, at least half the minimum width inside its edge");
        summary += ", line " + std::to_string(options.line) + " window " + std::to_string(window.first) + ".." +
                   std::to_string(window.second);
        check_prbs_burst(checks, bench, summary);
    } else if (name == "no_region") {
        int expected = WINDOW | (TRIP << 8) | 0xff;
        checks.check(ended && trained.failed, "training ends failed");
        checks.check(trained.flags == expected, "coarse search flags an empty window on every line in the trip step (" +
                                                    hex(trained.flags) + ")");
        summary = "training failed in " + std::to_string(trained.cycles) + " cycles, flags " + hex(trained.flags) +
                  " (window, step trip, every line)";
    } else if (name == "gate_never") {
        checks.check(ended && trained.failed, "training ends failed");
        checks.check((trained.flags & ~0xff) == (NO_STROBE | (GATE << 8)),
                     "no-strobe time-out in the gate step (" + hex(trained.flags) + ")");
        checks.check(bench.words.empty(), "no word reached the host");
        summary = "timed out after " + std::to_string(trained.cycles) + " cycles, flags " + hex(trained.flags) +
                  " (no strobe, step gate)";
    } else if (name == "strobe_offset") {
        int trim = trained.codes.trim;
        int usable = 0;
        int split = centre_split(tables, trim, &usable);
        auto model_split = [&](int code) { return centre_split(tables, code); };
        checks.check(trim != 16, "trim moved from 16");
        checks.check(usable > 0 && meets_within_a_step(model_split, trim),
                     "even and odd windows meet within a trim step (split " + std::to_string(split) +
                         " half codes over " + std::to_string(usable) + " usable lines)");
        summary += ", even-odd split " + std::to_string(split) + " half codes at trim " + std::to_string(trim);
        check_prbs_burst(checks, bench, summary);
    } else if (name == "skew30") {
        // Even and odd lines carry different training bursts, so they are compared apart
        bool differs = true, others_close = true;
        for (int line = 0; line < LINES; line++) {
            if (line == options.line) continue;
            int reference = trained.codes.deskew[(line + 2) % LINES == options.line ? (line + 4) % LINES : (line + 2) % LINES];
            if (trained.codes.deskew[line] == trained.codes.deskew[options.line]) differs = false;
            if (std::abs(trained.codes.deskew[line] - reference) > 1) others_close = false;
        }
        checks.check(differs, "skewed line's deskew code differs from every other line's");
        checks.check(others_close, "the other lines of each parity train within a code of each other");
        check_prbs_burst(checks, bench, summary);
    } else if (name == "short_low") {
        bench.control(4, 32);
        bench.lane.set_shorted_line(options.line);
        bench.host_reads({32});
        std::vector<int> expected = prbs7(128);
        int ones[2] = {0, 0};
        for (int bit = 0; bit < 128; bit++) ones[bit & 1] += expected[bit];
        bool others_clean = true;
        for (int line = 0; line < LINES; line++)
            if (line != options.line && (error_count(bench, line, 0) || error_count(bench, line, 1)))
                others_clean = false;
        int even = error_count(bench, options.line, 0), odd = error_count(bench, options.line, 1);
        checks.check(even == ones[0], "even errors on the shorted line equal its even ones (" +
                                          std::to_string(even) + " of " + std::to_string(ones[0]) + ")");
        checks.check(odd == ones[1], "odd errors on the shorted line equal its odd ones (" +
                                         std::to_string(odd) + " of " + std::to_string(ones[1]) + ")");
        checks.check(others_clean, "no error on the other lines");
        summary += ", line " + std::to_string(options.line) + " shorted low: " + std::to_string(even) + " even and " +
                   std::to_string(odd) + " odd errors counted";
    } else if (name == "back_to_back") {
        std::vector<int> expected = prbs7(16);
        auto aligned = [&](size_t first, size_t count) {
            bool ok = bench.words.size() >= first + count;
            for (size_t word = 0; ok && word < count; word++)
                for (int ui = 0; ui < 8; ui++)
                    for (int line = 0; line < LINES; line++)
                        if (static_cast<int>((bench.words[first + word] >> (8 * ui + line)) & 1) != expected[8 * (word % 2) + ui])
                            ok = false;
            return ok;
        };
        size_t before = bench.words.size();
        bench.host_reads({4, 4});
        size_t pair = bench.words.size() - before;
        checks.check(pair == 4 && aligned(before, 4), "two 16-bit bursts give four aligned words (" +
                                                          std::to_string(pair) + " words)");
        before = bench.words.size();
        bench.host_reads({5, 4});
        size_t odd = bench.words.size() - before;
        checks.check(odd == 4 && aligned(before, 4),
                     "a 20-bit burst drops its unpaired nibble and the next 16-bit burst stays aligned (" +
                         std::to_string(odd) + " words)");
        summary += ", 16+16 bits: " + std::to_string(pair) + " words, 20+16 bits: " + std::to_string(odd) +
                   " words, all aligned to PRBS7";
    } else if (name == "step_timeout") {
        checks.check(ended && trained.failed, "training ends failed");
        checks.check((trained.flags & ~0xff) == (STEP_TIMEOUT | (STROBE << 8)),
                     "step time-out in the strobe step (" + hex(trained.flags) + ")");
        summary = "step limit 1200 cycles: failed after " + std::to_string(trained.cycles) + " cycles, flags " +
                  hex(trained.flags) + " (step time-out, step strobe)";
    } else if (name == "override") {
        check_trained(checks, trained, tables);
        Codes wanted;
        wanted.tcode = 12;
        wanted.trim = 21;
        wanted.fine = trained.codes.fine;
        wanted.boost = trained.codes.boost == 2 ? 1 : 2;
        wanted.deskew = {3, 5, 7, 9, 11, 13, 15, 17};
        bench.write(OVERRIDE_CODES, wanted.tcode | (wanted.trim << 8) | (wanted.fine << 16) |
                                        (trained.gate_cycle << 20) | (wanted.boost << 24));
        bench.write(OVERRIDE_CODES + 1, 3 | (5 << 8) | (7 << 16) | (9u << 24));
        bench.write(OVERRIDE_CODES + 2, 11 | (13 << 8) | (15 << 16) | (17u << 24));
        bench.override = true;
        bench.host_reads({4});
        Trained now = read_trained(bench, true);
        checks.check(now.codes == wanted, "register bus reads back the override codes");
        checks.check(bench.lane.last_codes() == wanted, "the host burst ran at the override codes");
        bench.override = false;
        bench.host_reads({4});
        checks.check(bench.lane.last_codes() == trained.codes, "clearing the override restores the trained codes");
        summary += ", override codes applied to a host burst and released";
    } else if (name == "boost") {
        if (options.expect_boost < 0) throw std::runtime_error("case boost needs --boost");
        checks.check(trained.codes.boost == options.expect_boost,
                     "boost code " + std::to_string(trained.codes.boost) + " is the model's widest, " +
                         std::to_string(options.expect_boost));
        Codes host = bench.lane.last_codes();
        checks.check(host.boost == trained.codes.boost, "the last training burst ran at the trained boost code");
        summary += ", model's widest boost code " + std::to_string(options.expect_boost);
        check_prbs_burst(checks, bench, summary);
        checks.check(bench.lane.last_codes() == trained.codes, "the host burst ran at the trained codes");
    } else if (name == "no_boost") {
        int expected = WINDOW | (BOOST << 8) | 0xff;
        checks.check(ended && trained.failed, "training ends failed");
        checks.check(trained.flags == expected, "boost step flags an empty window on every line (" +
                                                    hex(trained.flags) + ")");
        bool reached = false, passed = false;
        for (const auto& [step, cycle] : bench.steps) {
            reached = reached || step == BOOST;
            passed = passed || (reached && step != BOOST && step != DRAIN && step != IDLE);
        }
        checks.check(reached && !passed, "training stopped in the boost step, the steps before it passed");
        summary = "training failed in " + std::to_string(trained.cycles) + " cycles (" + us_text(trained.cycles) +
                  "), flags " + hex(trained.flags) + " (window, step boost, every line)";
    } else if (name == "lost_edge") {
        checks.check(ended && trained.failed, "training ends failed");
        checks.check((trained.flags & ~0xff) == (WINDOW | (GATE << 8)),
                     "gate step flags an empty window (" + hex(trained.flags) + ")");
        summary = "gate training failed in " + std::to_string(trained.cycles) + " cycles, flags " +
                  hex(trained.flags) + " (window, step gate)";
    } else {
        throw std::runtime_error("no case named " + name);
    }

    check_clean_lane(checks, bench);
    std::string label = options.label.empty() ? name : options.label;
    std::printf("%s: %s, %s", label.c_str(), checks.failed ? "FAIL" : "pass", summary.c_str());
    for (const std::string& note : checks.notes) std::printf("; %s", note.c_str());
    std::printf("\ncase_checks = %d\ncase_failures = %d\n", checks.count, checks.failed);
    return 0;
}

// Training alone, for the model bench

int run_training(const std::string& folder, const std::string& trace_path) {
    Tables tables = load_tables(folder);
    Bench bench(tables, Lane::Options{});
    bool ended = bench.train();
    Trained trained = read_trained(bench, ended);
    if (!ended) throw std::runtime_error("training did not end within " + std::to_string(WAIT_LIMIT_CYCLES) +
                                         " cycles");

    std::ofstream trace(trace_path);
    if (!trace) throw std::runtime_error("cannot write " + trace_path);
    trace << "cycle,step,tcode,trim";
    for (int line = 0; line < LINES; line++) trace << ",deskew" << line;
    trace << ",gate_cycle,gate_fine,boost,errors\n";
    for (const Lane::Row& row : bench.lane.rows) {
        trace << row.cycle << "," << step_name(row.step) << "," << row.codes.tcode << "," << row.codes.trim;
        for (int value : row.codes.deskew) trace << "," << value;
        trace << "," << row.gate_cycle << "," << row.codes.fine << "," << row.codes.boost << "," << row.errors << "\n";
    }
    if (!trace) throw std::runtime_error("cannot write " + trace_path);

    std::printf("training_cycles = %d\n", trained.cycles);
    std::printf("tcode = %d\ntcode_first = %d\ntrim = %d\n", trained.codes.tcode, trained.tcode_first,
                trained.codes.trim);
    for (int line = 0; line < LINES; line++) std::printf("deskew%d = %d\n", line, trained.codes.deskew[line]);
    std::printf("gate_cycle = %d\ngate_fine = %d\nboost = %d\n", trained.gate_cycle, trained.codes.fine,
                trained.codes.boost);
    std::printf("flags = %d\nfailed = %d\n", trained.flags, trained.failed ? 1 : 0);
    std::printf("lane_faults = %zu\n", bench.lane.faults.size());

    // Cycles of each step, from its entry to the next step's. The deskew step's second run and
    // the trip code's go together as the final step; a step never entered takes none.
    std::array<int64_t, 6> spent{};
    bool deskew_seen = false;
    for (size_t index = 0; index + 1 < bench.steps.size(); index++) {
        auto [step, cycle] = bench.steps[index];
        int64_t length = bench.steps[index + 1].second - cycle;
        int slot = -1;
        switch (step) {
            case GATE: slot = 0; break;
            case TRIP: slot = 1; break;
            case STROBE: slot = 2; break;
            case DESKEW: slot = deskew_seen ? 5 : 3; deskew_seen = true; break;
            case BOOST: slot = 4; break;
            case TRIP_AGAIN: slot = 5; break;
            default: break;
        }
        if (slot >= 0) spent[slot] += length;
    }
    const char* names[] = {"gate", "trip", "trim", "deskew", "boost", "final"};
    for (int slot = 0; slot < 6; slot++)
        std::printf("%s_cycles = %lld\n", names[slot], static_cast<long long>(spent[slot]));
    return 0;
}

std::array<int, LINES> parse_list(const std::string& text) {
    std::array<int, LINES> values{};
    std::stringstream stream(text);
    std::string item;
    int count = 0;
    while (std::getline(stream, item, ',')) {
        if (count == LINES) throw std::runtime_error("more than eight codes in " + text);
        values[count++] = std::stoi(item);
    }
    if (count != LINES) throw std::runtime_error("fewer than eight codes in " + text);
    return values;
}

void usage() {
    std::fprintf(stderr,
                 "usage: umari_logic_bench train TABLES TRACE_CSV\n"
                 "       umari_logic_bench case NAME TABLES [--label TEXT] [--line N] [--tcode N]\n"
                 "                                 [--trim N] [--boost N] [--deskew a,b,...]\n");
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    std::vector<std::string> args(argv + 1, argv + argc);
    try {
        if (args.size() == 3 && args[0] == "train") return run_training(args[1], args[2]);
        if (args.size() >= 3 && args[0] == "case") {
            Options options;
            options.name = args[1];
            options.tables = args[2];
            for (size_t index = 3; index < args.size(); index += 2) {
                if (index + 1 >= args.size()) throw std::runtime_error("option " + args[index] + " has no value");
                const std::string& key = args[index];
                const std::string& value = args[index + 1];
                if (key == "--line") options.line = std::stoi(value);
                else if (key == "--label") options.label = value;
                else if (key == "--tcode") options.expect_tcode = std::stoi(value);
                else if (key == "--trim") options.expect_trim = std::stoi(value);
                else if (key == "--boost") options.expect_boost = std::stoi(value);
                else if (key == "--deskew") {
                    options.expect_deskew = parse_list(value);
                    options.have_deskew = true;
                } else throw std::runtime_error("unknown option " + key);
            }
            bool needs_line = options.name == "beyond_range" || options.name == "window_31" ||
                              options.name == "skew30" || options.name == "short_low";
            if (needs_line && (options.line < 0 || options.line >= LINES))
                throw std::runtime_error("case " + options.name + " needs --line 0..7");
            return run_case(options);
        }
        usage();
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "umari_logic_bench: %s\n", error.what());
        return 1;
    }
}
