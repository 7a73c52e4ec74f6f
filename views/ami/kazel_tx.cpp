// =============================================================================
// kazel_tx.cpp             KAZEL transmitter AMI model, two-tap FFE
// =============================================================================

#include <cctype>
#include <cmath>
#include <cstring>
#include <new>
#include <string>
#include <vector>

#define AMI_EXPORT extern "C" __attribute__((visibility("default")))

namespace {

// -----------------------------------------------------------------------------
// Driver constants
// -----------------------------------------------------------------------------

const long SEGMENTS      = 12;
const long POST_LIMIT    = 4;
const long POST_DEFAULT  = 0;     // tap trained at the typical corner
const char ROOT_NAME[]   = "kazel_tx";
const char POST_NAME[]   = "post_segments";

struct State {
    long post;
    double cursor;
    double post_weight;
    long samples_per_bit;
    std::vector<double> history;    // last UI of input samples, a ring
    std::size_t next;
    std::string parameters;
    std::string message;
};

// Message of a failed AMI_Init, which has no state to keep it in
thread_local std::string failure;
char empty[] = "";

// -----------------------------------------------------------------------------
// Parameter string
// -----------------------------------------------------------------------------

struct Node {
    std::string atom;
    std::vector<Node> children;
    bool list = false;
};

class Reader {
public:
    explicit Reader(const char *text) : text_(text) {}

    bool parse(Node &node, std::string &error) {
        skip();
        if (!expression(node, error, 0))
            return false;
        skip();
        if (text_[position_] != '\0') {
            error = "text after the closing parenthesis";
            return false;
        }
        return true;
    }

private:
    void skip() {
        while (text_[position_] != '\0' && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    bool expression(Node &node, std::string &error, int depth) {
        if (depth > 32) {
            error = "parameters nested too deep";
            return false;
        }
        skip();
        char head = text_[position_];
        if (head == '\0') {
            error = "unexpected end of the parameter string";
            return false;
        }
        if (head == ')') {
            error = "unbalanced ')'";
            return false;
        }
        if (head == '(') {
            ++position_;
            node.list = true;
            for (;;) {
                skip();
                if (text_[position_] == ')') {
                    ++position_;
                    return true;
                }
                node.children.emplace_back();
                if (!expression(node.children.back(), error, depth + 1))
                    return false;
            }
        }
        if (head == '"') {
            std::size_t close = position_ + 1;
            while (text_[close] != '\0' && text_[close] != '"')
                ++close;
            if (text_[close] == '\0') {
                error = "unterminated string";
                return false;
            }
            node.atom.assign(text_ + position_ + 1, close - position_ - 1);
            position_ = close + 1;
            return true;
        }
        std::size_t start = position_;
        while (text_[position_] != '\0' && text_[position_] != '(' && text_[position_] != ')'
               && !std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
        node.atom.assign(text_ + start, position_ - start);
        return true;
    }

    const char *text_;
    std::size_t position_ = 0;
};

// A plain loop rather than strtol, which this machine's glibc maps to
// __isoc23_strtol (GLIBC_2.38), a symbol that older hosts cannot resolve.
// A long number stops growing past the ceiling, so the range check still
// refuses it.
bool whole_number(const std::string &text, long &value) {
    const long ceiling = 1000000;
    std::size_t index = 0;
    bool negative = false;
    if (index < text.size() && (text[index] == '+' || text[index] == '-')) {
        negative = text[index] == '-';
        ++index;
    }
    if (index == text.size())
        return false;

    long parsed = 0;
    for (; index < text.size(); ++index) {
        if (!std::isdigit(static_cast<unsigned char>(text[index])))
            return false;
        if (parsed < ceiling)
            parsed = parsed * 10 + (text[index] - '0');
    }
    value = negative ? -parsed : parsed;
    return true;
}

// A well-formed parameter of another name is left alone, because a simulator
// can pass reserved In parameters in the same string.
bool read_post(const char *text, long &post, bool &defaulted, std::string &error) {
    post = POST_DEFAULT;
    defaulted = true;
    if (text == nullptr) {
        error = "no parameter string";
        return false;
    }

    Node root;
    if (!Reader(text).parse(root, error))
        return false;
    if (!root.list || root.children.empty() || root.children[0].list) {
        error = "the parameter string does not start with a root name";
        return false;
    }

    std::string given = std::to_string(post);
    for (std::size_t index = 1; index < root.children.size(); ++index) {
        const Node &branch = root.children[index];
        if (!branch.list || branch.children.size() < 2 || branch.children[0].list) {
            error = "a parameter is not a (name value) list";
            return false;
        }
        if (branch.children[0].atom != POST_NAME)
            continue;
        if (!defaulted) {
            error = std::string(POST_NAME) + " is given twice";
            return false;
        }
        defaulted = false;
        if (branch.children.size() != 2 || branch.children[1].list
            || !whole_number(branch.children[1].atom, post)) {
            error = std::string(POST_NAME) + " is not a whole number";
            return false;
        }
        given = branch.children[1].atom;
    }
    if (post < 0 || post > POST_LIMIT) {
        error = std::string(POST_NAME) + " = " + given + " is outside 0 to "
                + std::to_string(POST_LIMIT);
        return false;
    }
    return true;
}

long fail(char **msg, char **parameters_out, const std::string &text) {
    failure = "error: " + text;
    if (msg != nullptr)
        *msg = const_cast<char *>(failure.c_str());
    if (parameters_out != nullptr)
        *parameters_out = empty;
    return 0;
}

}  // namespace

// =============================================================================
// AMI functions
// =============================================================================

AMI_EXPORT long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval,
                         double bit_time, char *AMI_parameters_in, char **AMI_parameters_out,
                         void **AMI_memory_handle, char **msg) {
    if (AMI_memory_handle != nullptr)
        *AMI_memory_handle = nullptr;

    // sampling
    if (!(sample_interval > 0) || !(bit_time > 0) || !std::isfinite(bit_time / sample_interval))
        return fail(msg, AMI_parameters_out, "sample interval and bit time must be positive");
    double ratio = bit_time / sample_interval;
    long samples_per_bit = std::lround(ratio);
    if (samples_per_bit < 1 || std::fabs(ratio - samples_per_bit) > 1e-6 * ratio)
        return fail(msg, AMI_parameters_out, "the bit time is not a whole number of samples");
    if (row_size < 0 || aggressors < 0 || (row_size > 0 && impulse_matrix == nullptr))
        return fail(msg, AMI_parameters_out, "bad impulse matrix");
    if (AMI_memory_handle == nullptr)
        return fail(msg, AMI_parameters_out, "no memory handle");

    // tap
    long post = 0;
    bool defaulted = false;
    std::string error;
    if (!read_post(AMI_parameters_in, post, defaulted, error))
        return fail(msg, AMI_parameters_out, error);

    State *state = new (std::nothrow) State();
    if (state == nullptr)
        return fail(msg, AMI_parameters_out, "out of memory");
    state->post = post;
    state->post_weight = static_cast<double>(post) / SEGMENTS;
    state->cursor = 1.0 - state->post_weight;
    state->samples_per_bit = samples_per_bit;
    state->history.assign(static_cast<std::size_t>(samples_per_bit), 0.0);
    state->next = 0;
    state->parameters = "(" + std::string(ROOT_NAME) + ")";

    // FFE on every column, victim and aggressors alike
    // Each column is walked from its end, so h[n - samples_per_bit] is still
    // the input when h[n] is replaced.
    for (long column = 0; column <= aggressors; ++column) {
        double *response = impulse_matrix + column * row_size;
        for (long index = row_size - 1; index >= 0; --index) {
            double earlier = index >= samples_per_bit ? response[index - samples_per_bit] : 0.0;
            response[index] = state->cursor * response[index] - state->post_weight * earlier;
        }
    }

    state->message = "KAZEL Tx: " + std::to_string(post) + " of " + std::to_string(SEGMENTS)
                     + " segments on the post-cursor" + (defaulted ? " (default), " : ", ")
                     + std::to_string(samples_per_bit) + " samples a bit";
    *AMI_memory_handle = state;
    if (AMI_parameters_out != nullptr)
        *AMI_parameters_out = const_cast<char *>(state->parameters.c_str());
    if (msg != nullptr)
        *msg = const_cast<char *>(state->message.c_str());
    return 1;
}

AMI_EXPORT long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out,
                            void *AMI_memory) {
    State *state = static_cast<State *>(AMI_memory);
    if (state == nullptr || wave_size < 0 || (wave_size > 0 && wave == nullptr))
        return 0;

    // FFE with the last UI carried over from the previous block
    std::vector<double> &history = state->history;
    for (long index = 0; index < wave_size; ++index) {
        double sample = wave[index];
        wave[index] = state->cursor * sample - state->post_weight * history[state->next];
        history[state->next] = sample;
        state->next = (state->next + 1) % history.size();
    }

    // A transmitter recovers no clock
    if (clock_times != nullptr)
        clock_times[0] = -1.0;
    if (AMI_parameters_out != nullptr)
        *AMI_parameters_out = const_cast<char *>(state->parameters.c_str());
    return 1;
}

AMI_EXPORT long AMI_Close(void *AMI_memory) {
    delete static_cast<State *>(AMI_memory);
    return 1;
}
